import math
import os
import subprocess
import sys

import numpy as np
import pytest

from closed_forms import lowpass_corner
from zapkhn import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

AC_TEXT = """\
 frequency       v(out)          v(out)          v(in)           v(in)          
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00 
 2.15443469e+06  9.99816791e-01 -1.35342323e-02  1.00000000e+00  0.00000000e+00 
 4.64158883e+06  9.99150186e-01 -2.91391788e-02  1.00000000e+00  0.00000000e+00 
"""

TRAN_TEXT = """\
 time            v(out)          en             
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 5.00000000e-13  1.00000000e-03  1.20000000e+00 
 1.00000000e-12 -2.50000000e-03  1.20000000e+00 
"""


def post(*args):
    command = [sys.executable, "-m", "zapkhn.post", *args]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def written(tmp_path, text, name="ac.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# reader

def test_read_complex_columns(tmp_path):
    freq, vectors = wrdata.read(written(tmp_path, AC_TEXT), "frequency", ["v(in)", "v(out)"], complex_values=True)
    assert freq.tolist() == [1e6, 2.15443469e6, 4.64158883e6]
    assert vectors["v(out)"][1] == 9.99816791e-01 - 1.35342323e-02j
    assert vectors["v(in)"].tolist() == [1, 1, 1]


def test_read_real_columns(tmp_path):
    time, vectors = wrdata.read(written(tmp_path, TRAN_TEXT), "time", ["en", "v(out)"])
    assert vectors["v(out)"].tolist() == [0, 1e-3, -2.5e-3]
    assert vectors["en"].tolist() == [0, 1.2, 1.2]
    assert not np.iscomplexobj(vectors["en"])


@pytest.mark.parametrize("text, names, complex_values, message", [
    (AC_TEXT, ["v(out)"], False, "v.out. is complex"),
    (TRAN_TEXT, ["en"], True, "en is real"),
    (TRAN_TEXT, ["lp"], False, "does not name lp"),
    (TRAN_TEXT.replace("time ", "freq "), ["en"], False, "not 'time'"),
    (TRAN_TEXT.replace("-2.50000000e-03", "-2.5000000oe-03"), ["en"], False, "not a number"),
    (TRAN_TEXT.replace("-2.50000000e-03", "nan"), ["en"], False, "not finite"),
    (TRAN_TEXT.replace("-2.50000000e-03", "-inf"), ["en"], False, "not finite"),
    (TRAN_TEXT.replace(" 1.20000000e+00 \n 1.00", " \n 1.00"), ["en"], False, "holds 2 values"),
    (TRAN_TEXT.replace("1.00000000e-12", "5.00000000e-13"), ["en"], False, "not increasing"),
    (" time            a               b               a              \n 0  1  2  3\n 1  1  2  3\n", ["a"], False, "more than once"),
    (TRAN_TEXT.splitlines()[0] + "\n" + TRAN_TEXT.splitlines()[1] + "\n", ["en"], False, "fewer than two"),
    ("", ["en"], False, "empty"),
    ("\n \n", ["en"], False, "empty"),
])
def test_read_rejects(tmp_path, text, names, complex_values, message):
    scale = "frequency" if text.startswith(" frequency") else "time"
    with pytest.raises(ValueError, match=message):
        wrdata.read(written(tmp_path, text), scale, names, complex_values)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        wrdata.read(str(tmp_path / "none.txt"), "time", ["lp"])


# command, known figures


def two_pole_margin(dc_gain, p1, p2):
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - dc_gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2)), unity


def test_post_ac():
    result, figures = post("ac", os.path.join(CASES, "good"))
    assert result.returncode == 0, result.stderr
    u = (1e5 / 11.25e6) ** 2
    lp_100k = 0.98 / math.sqrt((1 - u) ** 2 + u / 0.707**2)
    assert figures["lp_f3db_mhz"] == pytest.approx(lowpass_corner(11.25, 0.707, 0.1), rel=1e-3)
    assert figures["bp_f0_mhz"] == pytest.approx(11.25, rel=1e-4)
    assert figures["bp_q"] == pytest.approx(0.707, rel=1e-3)
    assert figures["lp_gain_100k_db"] == pytest.approx(20 * math.log10(lp_100k), abs=1e-4)
    assert figures["response_error_db"] == pytest.approx(-20 * math.log10(0.98), abs=2e-3)
    assert "in lp at" in result.stderr


def test_post_loop():
    result, figures = post("loop", os.path.join(CASES, "good"))
    assert result.returncode == 0, result.stderr
    pm1, unity1 = two_pole_margin(1000, 1e5, 60e6)
    pm2, unity2 = two_pole_margin(1000, 1e5, 30e6)
    assert figures["pm1_deg"] == pytest.approx(pm1, abs=0.2)
    assert figures["pm2_deg"] == pytest.approx(pm2, abs=0.2)
    assert figures["unity1_mhz"] == pytest.approx(unity1 / 1e6, rel=5e-3)
    assert figures["unity2_mhz"] == pytest.approx(unity2 / 1e6, rel=5e-3)
    assert figures["phase_margin_deg"] == figures["pm2_deg"] < figures["pm1_deg"]


def test_post_loop_worst_in_other_order(tmp_path):
    text = open(os.path.join(CASES, "good", "loop.txt")).read()
    header, _, body = text.partition("\n")
    (tmp_path / "loop.txt").write_text(header.replace("t1", "tx").replace("t2", "t1").replace("tx", "t2") + "\n" + body)
    result, figures = post("loop", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["phase_margin_deg"] == figures["pm1_deg"] < figures["pm2_deg"]


# the wakes of the two-wake records in tests/cases/make_cases.py
WAKE_A = {"ready_ns": 200, "lp_settle_ns": 50 * math.log(100), "lp_at_ready_pct": 100 * math.exp(-4)}
WAKE_B = {"ready_ns": 240, "lp_settle_ns": 40 * math.log(100), "lp_at_ready_pct": 100 * math.exp(-6)}


def numbered(name, number):
    stem, unit = name.rsplit("_", 1)
    return f"{stem}{number}_{unit}"


@pytest.mark.parametrize("case, first, second", [("good", WAKE_A, WAKE_B), ("swapped", WAKE_B, WAKE_A)])
def test_post_wake(case, first, second):
    result, figures = post("wake", os.path.join(CASES, case))
    assert result.returncode == 0, result.stderr
    for number, wake in enumerate((first, second), start=1):
        assert figures[numbered("ready_ns", number)] == pytest.approx(wake["ready_ns"], abs=1e-3)
        assert figures[numbered("lp_settle_ns", number)] == pytest.approx(wake["lp_settle_ns"], abs=0.05)
        assert figures[numbered("lp_at_ready_pct", number)] == pytest.approx(wake["lp_at_ready_pct"], rel=1e-3)
    assert figures["ready_ns"] == pytest.approx(240, abs=1e-3)
    assert figures["lp_settle_ns"] == pytest.approx(50 * math.log(100), abs=0.05)
    assert figures["lp_at_ready_pct"] == pytest.approx(100 * math.exp(-4), rel=1e-3)
    assert figures["bias_settle_ns"] == pytest.approx(35 * math.log(10), abs=0.05)
    assert figures["bias_at_release_pct"] == pytest.approx(10 * math.exp(-110 / 35), rel=1e-3)
    assert figures["bias_tau_ns"] == pytest.approx(50, rel=1e-3)


def wake_case(tmp_path, log=None, rows=None):
    lines = open(os.path.join(CASES, "good", "wake.txt")).read().splitlines(keepends=True)
    (tmp_path / "wake.txt").write_text("".join(lines if rows is None else lines[:rows]))
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return str(tmp_path)


GOOD_LOG = open(os.path.join(CASES, "good", "run.log")).read()


@pytest.mark.parametrize("log, rows, message", [
    (None, None, "run.log: No such file"),
    ("", None, "no circuit line"),
    (GOOD_LOG.replace("Circuit:", "Circ"), None, "no circuit line"),
    (GOOD_LOG.replace("Note: Dynamic gmin stepping completed", "Note: Transient op started"), None, "transient fallback"),
    (GOOD_LOG, 400, "two wakes expected, the record holds 1"),
    (GOOD_LOG, 480, "EN rises 0 times"),
])
def test_post_wake_fails(tmp_path, log, rows, message):
    result, _ = post("wake", wake_case(tmp_path, log, rows))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_post_wake_fallback_case():
    result, _ = post("wake", os.path.join(CASES, "fallback"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "Transient op started" in result.stderr


def test_post_mc():
    result, figures = post("mc", os.path.join(CASES, "good"))
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"lp_offset_mv": 3.2}, abs=1e-5)


def test_post_thd():
    result, figures = post("thd", os.path.join(CASES, "good"), "--freq", "1e6")
    assert result.returncode == 0, result.stderr
    assert figures["lp_thd_dbc"] == pytest.approx(20 * math.log10(math.sqrt(5e-6) / 0.2), abs=0.01)
    assert figures["lp_vpp"] == pytest.approx(0.4, rel=1e-4)
    assert figures["bp_vpp"] == pytest.approx(0.3, rel=1e-4)
    assert figures["hp_vpp"] == pytest.approx(0.2, rel=1e-4)
    assert list(figures) == ["lp_thd_dbc", "lp_vpp", "bp_vpp", "hp_vpp"]


# command, failures

@pytest.mark.parametrize("case, bench, message", [
    ("garbled", "ac", "not a number"),
    ("garbled", "loop", "does not name t2"),
    ("garbled", "mc", "not finite"),
    ("garbled", "wake", "not increasing"),
    ("truncated", "thd", "holds 2 values"),
    ("truncated", "ac", "empty"),
    ("good", "nothing", "invalid choice"),
])
def test_post_fails_on_bad_file(case, bench, message):
    extra = ["--freq", "1e6"] if bench == "thd" else []
    result, figures = post(bench, os.path.join(CASES, case), *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_post_fails_on_missing_file(tmp_path):
    result, _ = post("mc", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "mc.txt" in result.stderr


def test_post_fails_on_failed_measure(tmp_path):
    text = open(os.path.join(CASES, "good", "loop.txt")).read()
    header, _, body = text.partition("\n")
    (tmp_path / "loop.txt").write_text(header + "\n" + body.splitlines()[0] + "\n" + body.splitlines()[1] + "\n")
    result, _ = post("loop", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "never falls" in result.stderr


@pytest.mark.parametrize("args", [["thd"], ["ac", "--freq", "1e6"]])
def test_post_freq_belongs_to_thd(args):
    result, _ = post(args[0], os.path.join(CASES, "good"), *args[1:])
    assert result.returncode == 2
    assert result.stdout == ""
