import math

import numpy as np
import pytest

from zapkhn import fit, sweep

CARD = (".model zapkhn_fit zapkhn_va (alpha0=0.991426 beta1=1.00143 beta3=1.00137 even=0.0262217 "
        "kcm=0.0205885 kcm3=1.10361 vshape=1.7378)")


def write_record(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time"] + names)]
    for index, moment in enumerate(time):
        lines.append(" ".join(f"{value:.10e}" for value in [moment] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def tone(time, freq, amplitudes, phase=0.3):
    signal = np.zeros_like(time)
    for order, amplitude in enumerate(amplitudes, start=1):
        signal += amplitude * np.sin(2 * np.pi * order * freq * time + order * phase)
    return signal


# harmonics read back from a record

@pytest.fixture
def thd_record(tmp_path):
    freq = 1e6
    time = 1e-6 + np.arange(2001) * 1e-9
    columns = {"lp": tone(time, freq, [0.2, 0.002, 0.001]),
               "bp": tone(time, freq, [0.03, 0.0, 0.0003]),
               "hp": tone(time, freq, [0.004, 0.0004])}
    path = tmp_path / "thd.txt"
    write_record(path, time, columns)
    return path


def test_record_thd_known_harmonics(thd_record):
    found = sweep.record_thd(thd_record, 1e6)
    assert found["lp"]["thd"] == pytest.approx(20 * math.log10(math.hypot(0.002, 0.001) / 0.2), abs=0.01)
    assert found["bp"]["thd"] == pytest.approx(-40.0, abs=0.01)
    assert found["hp"]["thd"] == pytest.approx(-20.0, abs=0.01)
    assert found["lp"]["harmonics"][0] == pytest.approx(0.2, rel=1e-4)
    assert found["lp"]["harmonics"][1] == pytest.approx(0.002, rel=1e-3)


def test_record_thd_missing_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        sweep.record_thd(tmp_path / "absent.txt", 1e6)


def test_record_thd_garbled(thd_record):
    lines = thd_record.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    thd_record.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        sweep.record_thd(thd_record, 1e6)


def test_record_thd_missing_output(thd_record):
    text = thd_record.read_text().replace(" hp", " hx", 1)
    thd_record.write_text(text)
    with pytest.raises(ValueError, match="hp"):
        sweep.record_thd(thd_record, 1e6)


# worst corner

@pytest.mark.parametrize("order", [["typ", "ff_cold"], ["ff_cold", "typ"]])
def test_worst_corner_either_order(order):
    values = {"typ": -45.7, "ff_cold": -39.2}
    assert sweep.worst_corner({corner: values[corner] for corner in order}) == "ff_cold"


def test_worst_corner_typ_itself():
    assert sweep.worst_corner({"ss": -44.6, "typ": -39.0, "ff": -48.3}) == "typ"


def test_worst_corner_empty():
    with pytest.raises(ValueError):
        sweep.worst_corner({})


# square term of the antiphase sweep

def test_quadratic_known_cubic():
    level = np.linspace(-0.35, 0.35, 141)
    linear, square = sweep.quadratic(level, 0.97 * level + 0.11 * level**2 + 0.02 * level**3 + 0.0025)
    assert linear == pytest.approx(0.97, rel=1e-9)
    assert square == pytest.approx(0.11, rel=1e-9)


def test_quadratic_short_sweep():
    level = np.linspace(0.0, 0.3, 61)
    with pytest.raises(ValueError, match="cover"):
        sweep.quadratic(level, level)


def test_curve_harmonic_square_law():
    level = np.linspace(-0.35, 0.35, 1401)
    found = sweep.curve_harmonic(level, -level + 0.11 * level**2, 0.2)
    assert found == pytest.approx(20 * math.log10(0.11 * 0.2 / 2), abs=0.01)


def test_curve_harmonic_third_order():
    level = np.linspace(-0.35, 0.35, 1401)
    found = sweep.curve_harmonic(level, level + 0.5 * level**3, 0.3, order=3)
    assert found == pytest.approx(20 * math.log10(0.5 * 0.3**2 / 4), abs=0.01)


def test_curve_harmonic_beyond_the_sweep():
    level = np.linspace(-0.35, 0.35, 141)
    with pytest.raises(ValueError, match="cover"):
        sweep.curve_harmonic(level, level**2, 0.4)


def test_model_square_term_is_twice_even():
    level = np.linspace(-0.2, 0.2, 81)
    curve = fit.shape(level, 1.7378, 0.0262217) + fit.shape(-level, 1.7378, 0.0262217)
    _, square = sweep.quadratic(level, curve)
    assert square == pytest.approx(2 * 0.0262217, rel=0.02)


def test_antiphase_square_terms(tmp_path):
    level = np.linspace(-0.35, 0.35, 141)
    lines = ["v-sweep x"] + [f"{v + 1.65:.8e} {0.97 * v + 0.0025:.8e}" for v in level]
    (tmp_path / "model_dc_y1.txt").write_text("\n".join(lines) + "\n")
    lines = ["v-sweep x"] + [f"{v + 1.65:.8e} {0.97 * 0.11 * v**2 + 0.0025:.8e}" for v in level]
    (tmp_path / "model_antiphase.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "model_params.sp").write_text(CARD + "\n")
    check = sweep.antiphase(sweep.Fit("typ", tmp_path, None))
    assert check["transistors"]["square"] == pytest.approx(0.11, rel=1e-6)
    # twice even from the shapes, kcm, and kcm3 v^4 projected on v^2 over +-0.2 V
    expected = 2 * 0.0262217 + 0.0205885 + 6 / 7 * 1.10361 * 0.2**2
    assert check["model"]["square"] == pytest.approx(expected, rel=0.01)


def test_spoken_list():
    assert sweep.spoken_list(["a"]) == "a"
    assert sweep.spoken_list(["a", "b", "c"]) == "a, b and c"


# duty cycle

PERIOD = 4e-6
WIDTH = 1e-6
DVDD = 1.2


def duty_record(taus, finals=None, width=WIDTH):
    time = np.arange(int(len(taus) * PERIOD / 1e-9) + 1) * 1e-9
    en = np.zeros_like(time)
    lp = np.zeros_like(time)
    finals = finals or [-0.1] * len(taus)
    rises = []
    for number, (tau, final) in enumerate(zip(taus, finals)):
        rise = 0.5e-6 + number * PERIOD
        fall = rise + width
        rises.append(rise)
        en += DVDD * np.clip((time - rise) / 1e-9 + 0.5, 0, 1) * np.clip((fall - time) / 1e-9 + 0.5, 0, 1)
        on = (time >= rise) & (time <= fall)
        lp[on] = final * (1 - np.exp(-(time[on] - rise) / tau))
        after = time > fall
        lp[after & (time < rise + PERIOD)] = 0.0
    return time, en, lp, rises


def expected_error(tau, width=WIDTH):
    span = sweep.FINAL_SPAN
    final = 1 - tau / span * (np.exp(-(width - span) / tau) - np.exp(-width / tau))
    return 100 * abs((1 - np.exp(-sweep.READY_DELAY / tau)) - final) / final


@pytest.mark.parametrize("taus", [[60e-9, 120e-9, 80e-9], [120e-9, 60e-9, 80e-9]])
def test_duty_errors_each_cycle(taus):
    time, en, lp, rises = duty_record(taus)
    found_rises, errors = sweep.duty_errors(time, en, lp)
    assert found_rises == pytest.approx(rises, abs=1e-12)
    assert errors == pytest.approx([expected_error(tau) for tau in taus], rel=1e-3)
    summary = sweep.error_summary(errors)
    assert summary["worst_cycle"] == taus.index(120e-9) + 1
    assert summary["worst_pct"] == pytest.approx(expected_error(120e-9), rel=1e-3)
    assert summary["over_limit"] == 1


def test_duty_errors_against_own_final():
    time, en, lp, _ = duty_record([60e-9, 60e-9], finals=[-0.1, -0.2])
    _, errors = sweep.duty_errors(time, en, lp)
    assert errors[0] == pytest.approx(errors[1], rel=1e-4)


@pytest.mark.parametrize("errors, worst", [([0.5, 2.0, 0.1], 2), ([2.0, 0.5, 0.1], 1)])
def test_error_summary_either_order(errors, worst):
    summary = sweep.error_summary(errors)
    assert summary["worst_cycle"] == worst
    assert summary["worst_pct"] == 2.0
    assert summary["mean_pct"] == pytest.approx(2.6 / 3)
    assert summary["over_limit"] == 1


def test_duty_errors_en_never_falls():
    time, en, lp, _ = duty_record([60e-9])
    en[time > 0.6e-6] = DVDD
    with pytest.raises(ValueError, match="never falls"):
        sweep.duty_errors(time, en, lp)


def test_duty_errors_short_pulse():
    time, en, lp, _ = duty_record([60e-9], width=0.5e-6)
    with pytest.raises(ValueError, match="too short"):
        sweep.duty_errors(time, en, lp)


def test_duty_errors_unsettled():
    time, en, lp, _ = duty_record([400e-9])
    with pytest.raises(ValueError, match="still moves"):
        sweep.duty_errors(time, en, lp)


def test_duty_errors_en_never_rises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="never rises"):
        sweep.duty_errors(time, np.zeros_like(time), np.zeros_like(time))


def test_mean_current_of_pulses():
    # 1 mA for 2 us of each 20 us, 1 ns edges, unevenly sampled
    time, current = [], []
    for number in range(3):
        start = number * 20e-6
        time += [start, start + 1e-6, start + 1.001e-6, start + 2.3e-6, start + 3e-6, start + 3.001e-6, start + 11e-6]
        current += [0, 0, 1e-3, 1e-3, 1e-3, 0, 0]
    time.append(60e-6)
    current.append(0)
    assert sweep.mean_current(time, current, 60e-6) == pytest.approx(100e-6, rel=1e-9)
    assert sweep.mean_current(time, current, 20e-6) == pytest.approx(100e-6, rel=1e-9)


def test_mean_current_span_too_long():
    with pytest.raises(ValueError, match="shorter"):
        sweep.mean_current([0, 1e-6], [1e-3, 1e-3], 2e-6)


# decks and logs

def test_window_periods():
    assert sweep.window_periods(5e6) == 10
    assert sweep.window_periods(1e6) == 2
    assert sweep.window_periods(0.1e6) == 2
    with pytest.raises(sweep.SweepError, match="whole number"):
        sweep.window_periods(3e6)


def test_model_deck_holds_the_swept_line_once():
    text = (sweep.BENCHES / "model_thd.sp").read_text()
    changed = sweep.replace_line(text, sweep.MODEL_PARAM, ".param vpp=0.1 freq=5e+06 periods=10", "model_thd.sp")
    assert ".param vpp=0.1 freq=5e+06 periods=10" in changed
    assert sweep.MODEL_PARAM not in changed


def test_replace_line_absent_or_twice():
    with pytest.raises(sweep.SweepError, match="0 times"):
        sweep.replace_line("title\nr1 a b 1k\n", sweep.THD_SOURCE, "x", "deck")
    with pytest.raises(sweep.SweepError, match="2 times"):
        sweep.replace_line(f"title\n{sweep.THD_SOURCE}\n{sweep.THD_SOURCE}\n", sweep.THD_SOURCE, "x", "deck")


def test_duty_deck_count():
    _, timing = sweep.duty_deck(None)
    assert timing == {"cycles": 1000, "period": pytest.approx(20e-6), "width": pytest.approx(2e-6),
                      "delay": pytest.approx(1e-6)}
    text, timing = sweep.duty_deck(10)
    assert timing["cycles"] == 10
    assert ".param cycles=10 period=20u width=2u delay=1u" in text


@pytest.mark.parametrize("token, value", [("20u", 20e-6), ("1meg", 1e6), ("1m", 1e-3), ("2.5", 2.5), ("1e-9", 1e-9)])
def test_spice_value(token, value):
    assert sweep.spice_value(token) == pytest.approx(value)


def test_spice_value_garbled():
    with pytest.raises(ValueError):
        sweep.spice_value("twenty")


def test_read_card(tmp_path):
    path = tmp_path / "model_params.sp"
    path.write_text(CARD + "\n")
    text, values = sweep.read_card(path)
    assert text == CARD
    assert values["even"] == 0.0262217


def test_read_card_garbled(tmp_path):
    path = tmp_path / "model_params.sp"
    path.write_text(CARD.replace("even=0.0262217", "even=small") + "\n")
    with pytest.raises(sweep.SweepError, match="even=small"):
        sweep.read_card(path)


def test_read_card_missing(tmp_path):
    with pytest.raises(sweep.SweepError, match="No such file"):
        sweep.read_card(tmp_path / "model_params.sp")


def test_check_log():
    sweep.check_log(0, "No. of Data Rows : 2001\n", "run.sp")
    with pytest.raises(sweep.NoConvergence):
        sweep.check_log(0, "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n", "run.sp")
    with pytest.raises(sweep.SweepError) as error:
        sweep.check_log(0, "Error: unknown subckt: xdut\n", "run.sp")
    assert not isinstance(error.value, sweep.NoConvergence)
    with pytest.raises(sweep.SweepError):
        sweep.check_log(1, "", "run.sp")


def test_check_log_fallback():
    with pytest.raises(sweep.SweepError, match="transient fallback"):
        sweep.check_log(0, "Transient op started\nTransient op finished successfully\n", "run.sp")


def test_bench_include_found_beside_the_bench():
    text = sweep.with_includes("title\n.include reference.sp\n.end\n", ["header.spice"])
    lines = text.splitlines()
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {sweep.BENCHES / 'reference.sp'}"
