import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "seq_cosim.sp"
VVP = ROOT / "build" / "rtl" / "zapkhn_seq.vvp"

PERIOD_NS = 20.0
TOLERANCE_NS = 2.0

BOOST_CYCLES = 4
PAUSE_CYCLES = 6
SETTLE_CYCLES = 10

# EN rises 1 ns after a clock edge and WAKE starts on the third edge
ENABLE_NS = 3 * PERIOD_NS - 1.0
BOOST_RELEASE_NS = ENABLE_NS + BOOST_CYCLES * PERIOD_NS
HOLD_RELEASE_NS = BOOST_RELEASE_NS + PAUSE_CYCLES * PERIOD_NS
READY_NS = HOLD_RELEASE_NS + SETTLE_CYCLES * PERIOD_NS

CORNERS = {
    "typ": ("mos_tt", 1.2, None),
    "ss": ("mos_ss", 1.08, -40),
    "ff": ("mos_ff", 1.32, 85),
}


def substitute(text, old, new):
    assert text.count(old) == 1, f"expected one '{old}' in {DECK.name}"
    return text.replace(old, new)


def run_deck(tmp_path, corner="typ", readbacks=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert VVP.is_file(), f"{VVP} is missing, build it first"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    (tmp_path / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    model, dvdd, temperature = CORNERS[corner]
    deck = DECK.read_text()
    # ngspice lowers the case of the whole .model line, quoted strings too, so an absolute
    # path with a capital letter names no file; link the program into the run folder
    # under a lower-case name and give d_cosim that, as signoff does for the wake bench
    (tmp_path / "zapkhn_seq.vvp").symlink_to(VVP)
    deck = substitute(deck, "$ROOT/build/rtl/zapkhn_seq.vvp", "./zapkhn_seq.vvp")
    deck = substitute(deck, ".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {model}")
    deck = substitute(deck, ".param dvdd=1.2", f".param dvdd={dvdd}")
    if temperature is not None:
        deck = substitute(deck, "\n.control", f"\n.temp {temperature}\n\n.control")
    if readbacks is not None:
        deck = substitute(deck, "abridge_rb [enable_rb hold_rb]", f"abridge_rb [{readbacks}]")
    (tmp_path / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {tmp_path / 'ngspice.log'}"
    log = result.stdout + result.stderr
    assert "Unable to open input file" not in log, f"d_cosim found no program, see {tmp_path / 'ngspice.log'}"
    assert "co-simulator" not in log, f"d_cosim ports do not match, see {tmp_path / 'ngspice.log'}"
    return log, dvdd


def figure(log, name):
    values = re.findall(rf"^{name}[ \t]*=[ \t]*(\S+)", log, re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    value = float(values[0])
    assert math.isfinite(value), f"{name} = {values[0]}"
    return value


@pytest.mark.parametrize("corner", CORNERS)
def test_wake_and_power_down(tmp_path, corner):
    log, dvdd = run_deck(tmp_path, corner)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*failed!)", line)]
    assert not errors, errors

    assert figure(log, "enable_ns") == pytest.approx(ENABLE_NS, abs=TOLERANCE_NS)
    assert figure(log, "boost_release_ns") == pytest.approx(BOOST_RELEASE_NS, abs=TOLERANCE_NS)
    assert figure(log, "hold_release_ns") == pytest.approx(HOLD_RELEASE_NS, abs=TOLERANCE_NS)
    assert figure(log, "ready_ns") == pytest.approx(READY_NS, abs=TOLERANCE_NS)

    # power-down must not wait for a clock edge
    assert 0.0 < figure(log, "off_ns") < 2.0

    assert figure(log, "ready_max_v") > 0.9 * dvdd
    assert figure(log, "boost_end_v") < 0.1 * dvdd


# a shifter stuck low holds WAKE with BOOST high
@pytest.mark.parametrize("readbacks", ["0 hold_rb", "enable_rb 0"])
def test_readback_stuck_low(tmp_path, readbacks):
    log, dvdd = run_deck(tmp_path, readbacks=readbacks)

    assert figure(log, "enable_ns") == pytest.approx(ENABLE_NS, abs=TOLERANCE_NS)
    assert figure(log, "ready_max_v") < 0.1 * dvdd
    assert figure(log, "boost_end_v") > 0.9 * dvdd
    assert re.search(r"meas tran at_hold_fall .* failed!", log), "HOLD fell"
    assert re.search(r"meas tran at_ready_rise .* failed!", log), "READY rose"


# a HOLD shifter stuck high holds SETTLE with READY low
def test_hold_readback_stuck_high(tmp_path):
    log, dvdd = run_deck(tmp_path, readbacks="enable_rb dvdd")

    assert figure(log, "boost_release_ns") == pytest.approx(BOOST_RELEASE_NS, abs=TOLERANCE_NS)
    assert figure(log, "hold_release_ns") == pytest.approx(HOLD_RELEASE_NS, abs=TOLERANCE_NS)
    assert figure(log, "ready_max_v") < 0.1 * dvdd
    assert re.search(r"meas tran at_ready_rise .* failed!", log), "READY rose"


# an ENABLE readback stuck high ends WAKE on its count and returns to OFF with READY low
def test_enable_readback_stuck_high(tmp_path):
    log, dvdd = run_deck(tmp_path, readbacks="dvdd hold_rb")

    assert figure(log, "enable_ns") == pytest.approx(ENABLE_NS, abs=TOLERANCE_NS)
    assert figure(log, "boost_release_ns") == pytest.approx(BOOST_RELEASE_NS, abs=TOLERANCE_NS)
    assert figure(log, "ready_max_v") < 0.1 * dvdd
    assert figure(log, "boost_end_v") < 0.1 * dvdd
    assert re.search(r"meas tran at_hold_fall .* failed!", log), "HOLD fell"
    assert re.search(r"meas tran at_ready_rise .* failed!", log), "READY rose"
