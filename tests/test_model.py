from pathlib import Path

import pytest

from zapkhn import model

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "model_cells.sp"


def test_wiring_less_the_conveyor_cell():
    wires = model.wiring(CELLS.read_text())
    assert wires["BP"] == pytest.approx(14.5e-15)
    assert wires["LP"] == pytest.approx(9.3e-15)
    assert wires["HP"] == pytest.approx(9e-15)
    assert wires["X2"] == pytest.approx(5e-15)


def test_wiring_of_a_schematic_core_fails():
    text = CELLS.read_text().replace("Cw", "* Cw")
    with pytest.raises(model.BenchError, match="not extracted"):
        model.wiring(text)


def test_wiring_needs_both_cells():
    text = CELLS.read_text().replace(".subckt core", ".subckt other")
    with pytest.raises(model.BenchError, match="core"):
        model.wiring(text)


def test_garbled_capacitor():
    text = CELLS.read_text().replace("Cw4 LP VSS 6e-15", "Cw4 LP VSS six")
    with pytest.raises(model.BenchError, match="unreadable"):
        model.wiring(text)


def test_passives_of_the_core():
    body = model.passives_body((ROOT / "spice" / "core.sp").read_text())
    devices = [line for line in body.splitlines() if line.startswith("x")]
    assert sum("rppd" in line for line in devices) == 10
    assert sum("cap_cmim" in line for line in devices) == 2
    assert sum("sg13_hv" in line for line in devices) == 4
    assert "xr1a p_hp p_r1n1 0 rppd" in body
    assert "xm1 h_bp h_holdh h_vmid 0 sg13_hv_nmos" in body


def test_passives_missing_clamp():
    text = (ROOT / "spice" / "core.sp").read_text().replace("xm4 LP HOLDL", "* xm4 LP HOLDL")
    with pytest.raises(model.BenchError, match="clamp"):
        model.passives_body(text)
