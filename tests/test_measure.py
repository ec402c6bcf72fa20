import numpy as np
import pytest

from closed_forms import lowpass_corner
from zapkhn import measure

F0 = 11.25e6


def second_order(freq, f0, q, kind="lp", gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    numerator = {"lp": w0**2, "bp": s * w0 / q, "hp": s**2}[kind]
    return gain * numerator / (s**2 + s * w0 / q + w0**2)


def pole_loop(freq, dc_gain, poles):
    s = 2j * np.pi * freq
    t = dc_gain * np.ones_like(s)
    for pole in poles:
        t = t / (1 + s / (2 * np.pi * pole))
    return t


def two_pole_unity(dc_gain, p1, p2):
    # (1 + u/p1^2)(1 + u/p2^2) = A^2 with u = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - dc_gain**2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


SWEEP = np.logspace(5, 9, 801)


# low-pass corner

@pytest.mark.parametrize("q", [0.5, 0.707, 2.0])
def test_lowpass_f3db_second_order(q):
    h = second_order(SWEEP, F0, q, gain=0.9)
    assert measure.lowpass_f3db(SWEEP, h) == pytest.approx(lowpass_corner(F0, q, SWEEP[0]), rel=1e-4)


def test_lowpass_f3db_first_order():
    h = 2.0 / (1 + 1j * SWEEP / 3e6)
    exact = 3e6 * np.sqrt(1 + 2 * (SWEEP[0] / 3e6) ** 2)
    assert measure.lowpass_f3db(SWEEP, h) == pytest.approx(exact, rel=1e-4)


def test_lowpass_f3db_never_falls():
    with pytest.raises(ValueError, match="never falls"):
        measure.lowpass_f3db(SWEEP, second_order(SWEEP, F0, 0.707, "hp"))


# band-pass

@pytest.mark.parametrize("q", [0.707, 5.0])
def test_bandpass(q):
    f0, measured_q, fl, fh = measure.bandpass(SWEEP, second_order(SWEEP, F0, q, "bp", gain=3.0))
    root = np.sqrt(1 + 1 / (4 * q * q))
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert measured_q == pytest.approx(q, rel=1e-3)
    assert fl == pytest.approx(F0 * (root - 1 / (2 * q)), rel=1e-4)
    assert fh == pytest.approx(F0 * (root + 1 / (2 * q)), rel=1e-4)


def test_bandpass_peak_refined_on_coarse_sweep():
    freq = np.logspace(5, 9, 41)
    f0, q, _, _ = measure.bandpass(freq, second_order(freq, F0, 0.707, "bp"))
    assert f0 == pytest.approx(F0, rel=0.01)
    assert q == pytest.approx(0.707, rel=0.02)


def test_bandpass_one_side_does_not_fall():
    freq = np.logspace(np.log10(8e6), 9, 200)
    with pytest.raises(ValueError, match="both sides"):
        measure.bandpass(freq, second_order(freq, F0, 0.707, "bp"))


def test_bandpass_peak_at_end():
    with pytest.raises(ValueError, match="end of the sweep"):
        measure.bandpass(SWEEP, second_order(SWEEP, F0, 0.707, "lp", gain=0.5))


# gain

def test_gain_db_between_points():
    h = second_order(SWEEP, F0, 0.707, gain=0.98)
    f = 1.234e6
    exact = 20 * np.log10(abs(second_order(np.array([f]), F0, 0.707, gain=0.98)[0]))
    assert measure.gain_db(SWEEP, h, f) == pytest.approx(exact, abs=1e-4)


def test_gain_db_outside_sweep():
    with pytest.raises(ValueError, match="outside"):
        measure.gain_db(SWEEP, second_order(SWEEP, F0, 0.707), 1e4)


# ideal biquad and response error

def test_ideal_biquad_at_f0():
    ideal = measure.ideal_biquad([F0], F0, 0.707)
    assert abs(ideal["lp"][0]) == pytest.approx(0.707)
    assert ideal["bp"][0] == pytest.approx(1.0)
    assert abs(ideal["hp"][0]) == pytest.approx(0.707)
    assert np.angle(ideal["lp"][0], deg=True) == pytest.approx(-90)


def ideal_outputs(freq, lp_db=0.0, hp_db=0.0):
    outputs = {kind: second_order(freq, F0, 0.707, kind) for kind in ("lp", "bp", "hp")}
    outputs["lp"] = outputs["lp"] * 10 ** (lp_db / 20)
    outputs["hp"] = outputs["hp"] * 10 ** (hp_db / 20)
    return outputs


def test_response_error_flat_gain():
    error, output, _ = measure.response_error_db(SWEEP, ideal_outputs(SWEEP, lp_db=-0.3), F0, 0.707)
    assert error == pytest.approx(0.3, abs=1e-9)
    assert output == "lp"


@pytest.mark.parametrize("lp_db, hp_db, worst", [(0.3, -0.5, "hp"), (-0.5, 0.3, "lp")])
def test_response_error_picks_worst(lp_db, hp_db, worst):
    error, output, _ = measure.response_error_db(SWEEP, ideal_outputs(SWEEP, lp_db, hp_db), F0, 0.707)
    assert error == pytest.approx(0.5, abs=1e-9)
    assert output == worst


def test_response_error_band_and_floor():
    outputs = ideal_outputs(SWEEP)
    near = lambda f: int(np.argmin(abs(SWEEP - f)))
    outputs["bp"][near(60e6)] *= 2.0
    outputs["hp"][near(1.5e6)] *= 2.0
    outputs["bp"][near(20e6)] *= 10 ** (0.2 / 20)
    error, output, where = measure.response_error_db(SWEEP, outputs, F0, 0.707)
    assert error == pytest.approx(0.2, abs=1e-9)
    assert output == "bp"
    assert where == pytest.approx(20e6, rel=0.01)


def test_response_error_between_last_point_and_band_edge():
    # 50 points a decade from 1 kHz, as the ac bench sweeps; the last below 45 MHz is 43.65 MHz
    freq = 10 ** (3 + np.arange(266) / 50)
    last = freq[freq <= 45e6][-1]
    rise = 25.0 * np.clip(np.log10(freq / last), 0, None)
    outputs = ideal_outputs(freq)
    outputs["hp"] = outputs["hp"] * 10 ** (rise / 20)
    error, output, where = measure.response_error_db(freq, outputs, F0, 0.707)
    assert error == pytest.approx(25.0 * np.log10(45e6 / last), rel=1e-9)
    assert output == "hp"
    assert where == 45e6


def test_response_error_empty_band():
    freq = np.logspace(7.7, 9, 100)
    with pytest.raises(ValueError, match="band"):
        measure.response_error_db(freq, {"lp": second_order(freq, F0, 0.707)}, F0, 0.707)


# phase margin

LOOP_SWEEP = np.logspace(0, 10, 2001)


@pytest.mark.parametrize("p2", [30e6, 60e6, 300e6])
def test_phase_margin_two_poles(p2):
    margin, unity = measure.phase_margin(LOOP_SWEEP, pole_loop(LOOP_SWEEP, 1000, (1e5, p2)))
    exact = two_pole_unity(1000, 1e5, p2)
    assert unity == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 1e5) + np.arctan(exact / p2)), abs=0.05)


def test_phase_margin_unwraps_past_minus_180():
    t = pole_loop(LOOP_SWEEP, 1e5, (1e3, 1e6, 1e6))
    low, high = 1e5, 1e8
    for _ in range(200):
        unity = np.sqrt(low * high)
        if abs(pole_loop(np.array([unity]), 1e5, (1e3, 1e6, 1e6))[0]) > 1:
            low = unity
        else:
            high = unity
    exact = 180 - np.degrees(np.arctan(unity / 1e3) + 2 * np.arctan(unity / 1e6))
    margin, measured = measure.phase_margin(LOOP_SWEEP, t)
    assert exact < 0
    assert measured == pytest.approx(unity, rel=1e-3)
    assert margin == pytest.approx(exact, abs=0.1)


def test_phase_margin_negative_at_dc():
    with pytest.raises(ValueError, match="phase"):
        measure.phase_margin(LOOP_SWEEP, -pole_loop(LOOP_SWEEP, 1000, (1e5, 30e6)))


def test_phase_margin_below_unity_at_dc():
    with pytest.raises(ValueError, match="not above 1"):
        measure.phase_margin(LOOP_SWEEP, pole_loop(LOOP_SWEEP, 0.5, (1e5, 30e6)))


def test_phase_margin_never_unity():
    freq = np.logspace(0, 5, 200)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq, pole_loop(freq, 1000, (1e5, 30e6)))


# edges

PULSE_TIME = np.arange(0, 101) * 1e-9
PULSE = np.interp(PULSE_TIME, [10e-9, 12e-9, 50e-9, 51e-9], [0.0, 1.2, 1.2, 0.0])


def test_edge_time_rising_and_falling():
    assert measure.edge_time(PULSE_TIME, PULSE, 0.3) == pytest.approx(10.5e-9)
    assert measure.edge_time(PULSE_TIME, PULSE, 0.3, rising=False) == pytest.approx(50.75e-9)


def test_edge_time_after():
    twice = np.concatenate([PULSE, PULSE])
    time = np.arange(len(twice)) * 1e-9
    assert measure.edge_time(time, twice, 0.6, after=20e-9) == pytest.approx(112e-9)


def test_edge_time_missing():
    with pytest.raises(ValueError, match="never rises"):
        measure.edge_time(PULSE_TIME, PULSE, 0.6, after=60e-9)


# wake-up

def wake_record(step=0.1, tau=50e-9, end=2e-6, ready=300e-9):
    time = np.union1d(np.arange(0, end, 1e-9), [end])
    en = np.interp(time, [99.5e-9, 100.5e-9], [0.0, 1.2])
    ready_level = np.interp(time, [ready - 0.5e-9, ready + 0.5e-9], [0.0, 1.2])
    lp = 0.2 + np.where(time > 100e-9, step * (1 - np.exp(-(time - 100e-9) / tau)), 0.0)
    return time, en, ready_level, lp


@pytest.mark.parametrize("step", [0.1, -0.05])
def test_wake_first_order(step):
    figures = measure.wake(*wake_record(step))
    assert figures["ready_ns"] == pytest.approx(200, abs=1e-6)
    assert figures["lp_settle_ns"] == pytest.approx(50 * np.log(100), abs=0.05)
    assert figures["lp_at_ready_pct"] == pytest.approx(100 * np.exp(-4), rel=1e-3)


def test_wake_ready_before_settle_is_kept():
    figures = measure.wake(*wake_record(ready=150e-9))
    assert figures["ready_ns"] == pytest.approx(50, abs=1e-6)
    assert figures["lp_at_ready_pct"] == pytest.approx(100 * np.exp(-1), rel=1e-3)


def test_wake_not_settled():
    with pytest.raises(ValueError, match="never enters"):
        measure.wake(*wake_record(tau=100e-6))


def test_wake_not_flat():
    with pytest.raises(ValueError, match="still moves"):
        measure.wake(*wake_record(tau=400e-9))


def test_wake_small_step():
    with pytest.raises(ValueError, match="under 1 mV"):
        measure.wake(*wake_record(step=0.5e-3))


def test_wake_ready_missing():
    time, en, _, lp = wake_record()
    with pytest.raises(ValueError, match="never rises"):
        measure.wake(time, en, np.zeros_like(time), lp)


# two wakes with an OFF between them

def two_wakes(first, second, fall=1.0e-6, end=2.0e-6):
    """Two wake records of wake_record joined at an EN fall, the second shifted by its start."""
    time, en, ready, lp = wake_record(ready=first[1], tau=first[0], end=end - fall)
    later = dict(zip(("time", "en", "ready", "lp"), wake_record(ready=second[1], tau=second[0], end=end - fall)))
    keep = time < fall
    return (np.concatenate([time[keep], later["time"] + fall]), np.concatenate([en[keep], later["en"]]),
            np.concatenate([ready[keep], later["ready"]]), np.concatenate([lp[keep], later["lp"]]))


def test_wake_spans():
    time, en, _, _ = two_wakes((50e-9, 300e-9), (50e-9, 300e-9))
    spans = measure.wake_spans(time, en)
    assert len(spans) == 2
    assert time[spans[0].stop - 1] < 1e-6 <= time[spans[1].start]


@pytest.mark.parametrize("first, second", [((50e-9, 300e-9), (30e-9, 400e-9)), ((30e-9, 400e-9), (50e-9, 300e-9))])
def test_wake_pair_takes_the_worse(first, second):
    figures = measure.wake_pair(*two_wakes(first, second))
    for number, (tau, ready) in enumerate((first, second), start=1):
        assert figures[f"ready{number}_ns"] == pytest.approx((ready - 100e-9) * 1e9, abs=1e-6)
        assert figures[f"lp_settle{number}_ns"] == pytest.approx(tau * 1e9 * np.log(100), abs=0.05)
    assert figures["ready_ns"] == pytest.approx(300, abs=1e-6)
    assert figures["lp_settle_ns"] == pytest.approx(50 * np.log(100), abs=0.05)
    assert figures["lp_at_ready_pct"] == pytest.approx(100 * np.exp(-4), rel=1e-3)


def test_wake_pair_one_wake():
    with pytest.raises(ValueError, match="the record holds 1"):
        measure.wake_pair(*wake_record())


def test_wake_spans_en_high_at_start():
    time, en, _, _ = wake_record()
    with pytest.raises(ValueError, match="rises 0 times"):
        measure.wake_spans(time, 1.2 - en)


def test_worst():
    assert measure.worst([{"a": 1.0, "b": 5.0}, {"a": 2.0, "b": 4.0}]) == {"a": 2.0, "b": 5.0}
    with pytest.raises(ValueError, match="no figures"):
        measure.worst([])


# bias lines after the boost

def bias_record(lines, end=1.5e-6):
    time = np.union1d(np.arange(0, end, 1e-9), [end])
    boost = np.interp(time, [99.5e-9, 100.5e-9, 199.5e-9, 200.5e-9], [0.0, 1.2, 1.2, 0.0])
    hold = np.interp(time, [399.5e-9, 400.5e-9], [1.2, 0.0])
    after = np.maximum(time - 200e-9, 0.0)
    values = {name: final * (1 + error * np.exp(-after / tau)) for name, (final, error, tau) in lines.items()}
    return time, boost, hold, values


def test_bias_settle_slowest_line():
    time, boost, hold, lines = bias_record({"vbn": (0.8, -0.1, 30e-9), "vbp": (2.3, 0.05, 50e-9)})
    figures = measure.bias_settle(time, boost, hold, lines)
    assert figures["bias_settle_ns"] == pytest.approx(50 * np.log(5), abs=0.05)
    assert figures["bias_at_release_pct"] == pytest.approx(5 * np.exp(-200 / 50), rel=1e-3)
    assert figures["bias_tau_ns"] == pytest.approx(50, rel=1e-3)


def test_bias_settle_line_inside_band():
    time, boost, hold, lines = bias_record({"vbn": (0.8, -0.1, 30e-9), "vbnc": (1.9, 0.005, 30e-9)})
    figures = measure.bias_settle(time, boost, hold, lines)
    assert figures["bias_settle_ns"] == pytest.approx(30 * np.log(10), abs=0.05)


def test_bias_settle_kick_after_release():
    time, boost, hold, lines = bias_record({"vbn": (0.8, -0.1, 30e-9)})
    lines["vbpc"] = 1.0 + 0.05 * np.exp(-np.maximum(time - 400e-9, 0.0) / 20e-9) * (time > 400e-9)
    figures = measure.bias_settle(time, boost, hold, lines)
    assert figures["bias_settle_ns"] == pytest.approx(200 + 20 * np.log(5), abs=0.05)
    assert figures["bias_tau_ns"] == pytest.approx(30, rel=1e-3)


def test_bias_settle_not_flat():
    time, boost, hold, lines = bias_record({"vbn": (0.8, -0.1, 1e-6)})
    with pytest.raises(ValueError, match="vbn still moves"):
        measure.bias_settle(time, boost, hold, lines)


def test_bias_settle_nothing_to_fit():
    time, boost, hold, lines = bias_record({"vbn": (0.8, 0.0, 30e-9)})
    with pytest.raises(ValueError, match="no bias line decays"):
        measure.bias_settle(time, boost, hold, lines)


def test_bias_settle_boost_never_falls():
    time, _, hold, lines = bias_record({"vbn": (0.8, -0.1, 30e-9)})
    with pytest.raises(ValueError, match="never falls"):
        measure.bias_settle(time, np.where(time > 100e-9, 1.2, 0.0), hold, lines)


# offset

def test_offset():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.offset_mv(time, -4.2e-3 + 0.05 * np.exp(-time / 20e-9)) == pytest.approx(-4.2, abs=1e-6)


def test_offset_time_weighted():
    time = np.concatenate([np.linspace(0, 0.9, 10), np.linspace(0.9, 0.99, 91)[1:], [1.0]])
    lp = np.full_like(time, 1e-3)
    lp[-1] = 1.05e-3
    assert measure.offset_mv(time, lp) == pytest.approx(1.0025, abs=1e-6)


def test_offset_drifts():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="drifts"):
        measure.offset_mv(time, 1e-3 + 2e-3 * time / 1e-6)


# harmonics

def tone(time, amplitudes, freq=1e6, offset=0.1):
    return offset + sum(a * np.sin(2 * np.pi * k * freq * time + 0.4 * k) for k, a in enumerate(amplitudes, start=1))


INCOMMENSURATE = pytest.mark.xfail(
    strict=True,
    reason="with 97.3 samples a period no sample window spans whole periods, and the DC and the "
    "fundamental leak about 1e-4 V into every harmonic, so THD reads 0.2 dB high",
)


@pytest.mark.parametrize("step", [10e-9, pytest.param(1e-6 / 97.3, marks=INCOMMENSURATE)])
def test_harmonics_of_known_sine(step):
    time = np.arange(700) * step
    amplitudes = measure.harmonic_amplitudes(time, tone(time, [0.2, 0.002, 0.001]), 1e6)
    assert len(amplitudes) == 9
    assert 2 * amplitudes[0] == pytest.approx(0.4, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.002, rel=0.02)
    assert amplitudes[2] == pytest.approx(0.001, rel=0.02)
    assert measure.thd_dbc(amplitudes) == pytest.approx(20 * np.log10(np.sqrt(5e-6) / 0.2), abs=0.05)


def test_harmonics_ignore_the_tenth_and_the_start():
    time = np.arange(1050) * 10e-9
    signal = tone(time, [0.2, 0, 0.002, 0, 0, 0, 0, 0, 0, 0.05])
    signal[time < 0.5e-6] = 1.0
    amplitudes = measure.harmonic_amplitudes(time, signal, 1e6)
    assert measure.thd_dbc(amplitudes) == pytest.approx(-40.0, abs=1e-6)


def test_harmonics_need_two_periods():
    time = np.arange(199) * 10e-9
    with pytest.raises(ValueError, match="two periods"):
        measure.harmonic_amplitudes(time, tone(time, [0.2, 0.002]), 1e6)


def test_harmonics_need_uniform_samples():
    time = np.sort(np.concatenate([np.arange(500) * 10e-9, [1.234e-6]]))
    with pytest.raises(ValueError, match="uniformly"):
        measure.harmonic_amplitudes(time, tone(time, [0.2, 0.002]), 1e6)


def test_harmonics_below_nyquist():
    time = np.arange(500) * 100e-9
    with pytest.raises(ValueError, match="Nyquist"):
        measure.harmonic_amplitudes(time, tone(time, [0.2, 0.002]), 1e6)


def test_thd_of_pure_tone():
    with pytest.raises(ValueError, match="zero"):
        measure.thd_dbc(np.array([0.2] + [0.0] * 8))


# inputs

@pytest.mark.parametrize("freq", [SWEEP[::-1], SWEEP[:-1], np.concatenate([[0.0], SWEEP[1:]])])
def test_bad_sweep(freq):
    with pytest.raises(ValueError):
        measure.lowpass_f3db(freq, second_order(SWEEP, F0, 0.707))
