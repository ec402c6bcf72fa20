from pathlib import Path

import numpy as np
import pytest

from zapkhn import fit, model

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "model_cells.sp"


def test_wiring_less_the_conveyor_cell():
    wires = model.wiring(CELLS.read_text())
    assert wires["BP"] == pytest.approx(17e-15)
    assert wires["LP"] == pytest.approx(10e-15)
    assert wires["BPZ"] == pytest.approx(9.5e-15)
    assert wires["LPZ"] == pytest.approx(7.3e-15)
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


def write_sweep(path, level, x):
    lines = ["v-sweep x"] + [f"{a:.8e} {b:.8e}" for a, b in zip(level, x)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def dc_sweeps(tmp_path):
    level = np.linspace(-0.35, 0.35, 141)
    y1 = fit.shape(level, 1.7, 0.03)
    y3 = fit.shape(-level, 1.7, 0.03)
    write_sweep(tmp_path / "model_dc_y1.txt", level + 1.65, 0.975 * y1 + 0.0025)
    antiphase = y1 + y3 + fit.pairs(y1, 0.0, y3, 0.02, 1.1)
    write_sweep(tmp_path / "model_antiphase.txt", level + 1.65, 0.975 * antiphase + 0.0025)
    return tmp_path


def test_large_signal_from_the_sweeps(dc_sweeps):
    terms = model.large_signal(dc_sweeps, {"beta1": 1.0, "beta3": 1.0})
    assert terms["vshape"] == pytest.approx(1.7, rel=0.03)
    assert terms["even"] == pytest.approx(0.03, rel=0.05)
    assert terms["kcm"] == pytest.approx(0.02, abs=0.002)
    assert terms["kcm3"] == pytest.approx(1.1, rel=0.05)


def test_large_signal_missing_antiphase(dc_sweeps):
    (dc_sweeps / "model_antiphase.txt").unlink()
    with pytest.raises(ValueError, match="model_antiphase"):
        model.large_signal(dc_sweeps, {"beta1": 1.0, "beta3": 1.0})


def test_large_signal_garbled_antiphase(dc_sweeps):
    path = dc_sweeps / "model_antiphase.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.45000000e+00 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not finite"):
        model.large_signal(dc_sweeps, {"beta1": 1.0, "beta3": 1.0})
