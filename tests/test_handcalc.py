import math

import numpy as np
import pytest

from zapkhn import handcalc, measure

IDEAL = {"beta": 1.0, "beta_f3db_mhz": 1e9, "alpha": 1.0, "c_x_ff": 0.0, "c_y_ff": 0.0, "r_z_kohm": 1e12, "c_z_ff": 0.0}


@pytest.fixture
def plain_filter(monkeypatch):
    monkeypatch.setattr(handcalc, "C1_DRAWN", 4e-12)
    monkeypatch.setattr(handcalc, "C2_DRAWN", 8e-12)
    monkeypatch.setattr(handcalc, "C_CLAMP", 0.0)
    monkeypatch.setattr(handcalc, "C_WIRE_Z", 0.0)
    monkeypatch.setattr(handcalc, "R_FILTER", 2.5e3)
    monkeypatch.setattr(handcalc, "R_LEAD1", 0.0)
    monkeypatch.setattr(handcalc, "R_LEAD2", 0.0)


def test_ideal_conveyors_give_the_design_values(plain_filter):
    freq = np.logspace(5, 8, 3000)
    lp, bp, hp = handcalc.filter_response(freq, IDEAL)
    f0, q, _, _ = measure.bandpass(freq, bp)
    assert f0 == pytest.approx(1 / (2 * math.pi * 2.5e3 * math.sqrt(32e-24)), rel=1e-3)
    assert q == pytest.approx(math.sqrt(0.5), rel=1e-3)
    # LP inverts, HP and BP do not
    assert lp[0].real == pytest.approx(-1, abs=1e-3)
    assert abs(hp[-1]) == pytest.approx(1, abs=2e-3) and hp[-1].real > 0
    assert np.abs(bp).max() == pytest.approx(1, abs=1e-3)


def test_beta_lag_raises_q(plain_filter):
    freq = np.logspace(5, 8, 3000)
    slow = IDEAL | {"beta_f3db_mhz": 150.0}
    _, bp, _ = handcalc.filter_response(freq, slow)
    assert measure.bandpass(freq, bp)[1] > 0.72


def test_series_leads_take_back_the_lag(plain_filter, monkeypatch):
    freq = np.logspace(5, 8, 3000)
    slow = IDEAL | {"beta_f3db_mhz": 150.0}
    monkeypatch.setattr(handcalc, "R_LEAD1", 150.0)
    monkeypatch.setattr(handcalc, "R_LEAD2", 150.0)
    _, bp, _ = handcalc.filter_response(freq, slow)
    assert measure.bandpass(freq, bp)[1] < 0.72


def test_figures_reads_printed_lines():
    text = "beta1_dc = 9.7e-01\nnoise here\ncx_ff = 243.3\n"
    assert handcalc.figures(text) == {"beta1_dc": 0.97, "cx_ff": 243.3}


def test_no_bench_figures_fails(tmp_path):
    with pytest.raises(SystemExit):
        handcalc.main(["handcalc", str(tmp_path)])
