import math

import numpy as np
import pytest

from zapkhn import fit

R1 = 2500.0
C_ALL = 300e-15
RX = 70.0
LX = 5.7e-6
ALPHA0 = 0.99


def sweep():
    return np.geomspace(1e5, 1e9, 161)


def conveyor(tau=300e-12, beta0=1.0, sign=1):
    freq = sweep()
    s = 2j * math.pi * freq
    load = 1 / (1 / R1 + s * C_ALL)
    zout = RX + s * LX
    source = beta0 / (1 + s * tau) if tau >= 0 else beta0 * (1 - s * tau)
    beta = sign * source * load / (load + zout)
    alpha = ALPHA0 * (1 + s * R1 * C_ALL)
    zx = 1 / (1 / zout + s * C_ALL)
    return freq, beta, alpha, zx


def test_known_terms():
    freq, beta, alpha, zx = conveyor()
    alpha0, c_all = fit.alpha_terms(freq, alpha, R1)
    assert alpha0 == pytest.approx(ALPHA0, rel=1e-3)
    assert c_all == pytest.approx(C_ALL, rel=0.01)
    rx, lx = fit.output_impedance(freq, zx, c_all)
    assert rx == pytest.approx(RX, rel=0.02)
    assert lx == pytest.approx(LX, rel=0.02)
    beta0, tau = fit.beta_terms(freq, beta, R1, c_all, rx, lx)
    assert beta0 == pytest.approx(1.0, rel=0.005)
    assert tau == pytest.approx(300e-12, rel=0.05)


def test_lead_gives_negative_time_constant():
    freq, beta, _, _ = conveyor(tau=-200e-12)
    _, tau = fit.beta_terms(freq, beta, R1, C_ALL, RX, LX)
    assert tau == pytest.approx(-200e-12, rel=0.05)


def test_inverting_input():
    freq, beta, _, _ = conveyor(beta0=0.97, sign=-1)
    beta0, _ = fit.beta_terms(freq, beta, R1, C_ALL, RX, LX, sign=-1)
    assert beta0 == pytest.approx(0.97, rel=0.005)
    with pytest.raises(ValueError, match="sign"):
        fit.beta_terms(freq, beta, R1, C_ALL, RX, LX, sign=1)


def test_swapped_alpha_lead():
    freq, _, alpha, _ = conveyor()
    with pytest.raises(ValueError, match="sign"):
        fit.alpha_terms(freq, np.conj(alpha), R1)


def test_half_capacitance_is_seen():
    freq, _, alpha, _ = conveyor()
    _, c_all = fit.alpha_terms(freq, alpha, 2 * R1)
    assert c_all == pytest.approx(C_ALL / 2, rel=0.01)


def test_admittance():
    freq = sweep()
    admittance = 1 / 30e6 + 2j * math.pi * freq * 33e-15
    assert fit.capacitance(freq, admittance) == pytest.approx(33e-15, rel=1e-6)
    assert fit.resistance(freq, admittance) == pytest.approx(30e6, rel=1e-6)
    with pytest.raises(ValueError):
        fit.resistance(freq, -admittance)


def test_dc_shape():
    level = np.linspace(-0.35, 0.35, 141)
    x = 0.97 * fit.shape(level, 0.8, 0.05)
    vshape, even, gain = fit.dc_shape(level, x)
    assert vshape == pytest.approx(0.8, rel=0.03)
    assert even == pytest.approx(0.05, rel=0.05)
    assert gain == pytest.approx(0.97, rel=0.01)
    with pytest.raises(ValueError, match="sign"):
        fit.dc_shape(level, -x)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "shape"])
def test_garbled_sweep(garble):
    freq, beta, alpha, zx = conveyor()
    if garble == "nan":
        alpha = alpha.copy()
        alpha[40] = np.nan
    elif garble == "short":
        freq, alpha = freq[:5], alpha[:5]
    elif garble == "falling":
        freq = freq[::-1]
    else:
        alpha = alpha[:-1]
    with pytest.raises(ValueError):
        fit.alpha_terms(freq, alpha, R1)


def test_band_not_covered():
    freq, _, alpha, _ = conveyor()
    keep = freq > 20e6
    with pytest.raises(ValueError, match="cover"):
        fit.alpha_terms(freq[keep], alpha[keep], R1)


def test_dc_sweep_too_narrow():
    level = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(ValueError, match="cover"):
        fit.dc_shape(level, level)


# common-mode terms from Y1 with Y3 in antiphase

VSHAPE = 1.7
EVEN = 0.03
BETA1 = 1.0014
BETA3 = 1.0012
GAIN = 0.975


def antiphase_sweep(kcm, kcm3, vshape=VSHAPE, even=EVEN, offset=0.0025, y3_sign=-1):
    level = np.linspace(-0.35, 0.35, 141)
    y1 = fit.shape(level, vshape, even)
    y3 = fit.shape(y3_sign * level, vshape, even)
    source = BETA1 * y1 + BETA3 * y3 + fit.pairs(y1, 0.0, y3, kcm, kcm3)
    return level, GAIN / BETA1 * source + offset


@pytest.mark.parametrize(
    "kcm_set, kcm3_set, kcm_tol, kcm3_tol",
    [
        (0.0206, 1.10, {"rel": 1e-6}, {"rel": 1e-6}),
        (-0.05, -0.4, {"rel": 1e-6}, {"rel": 1e-6}),
        (0.0, 0.0, {"abs": 1e-9}, {"abs": 1e-7}),
    ],
    ids=["known", "negative", "without-pair-terms"],
)
def test_common_mode_terms_recovered(kcm_set, kcm3_set, kcm_tol, kcm3_tol):
    level, x = antiphase_sweep(kcm_set, kcm3_set)
    kcm, kcm3 = fit.common_mode_terms(level, x, GAIN, BETA1, BETA3, VSHAPE, EVEN)
    assert kcm == pytest.approx(kcm_set, **kcm_tol)
    assert kcm3 == pytest.approx(kcm3_set, **kcm3_tol)


def test_common_mode_known_polynomial():
    # with a linear shape the antiphase source is (BETA1 - BETA3) v + kcm v^2 + kcm3 v^4
    level = np.linspace(-0.3, 0.3, 121)
    source = (BETA1 - BETA3) * level + 0.08 * level**2 + 0.9 * level**4
    kcm, kcm3 = fit.common_mode_terms(level, GAIN / BETA1 * source, GAIN, BETA1, BETA3, 1e6, 0.0)
    assert kcm == pytest.approx(0.08, rel=1e-6)
    assert kcm3 == pytest.approx(0.9, rel=1e-6)


def test_common_mode_y3_in_phase():
    level, x = antiphase_sweep(0.0206, 1.10, y3_sign=1)
    with pytest.raises(ValueError, match="antiphase"):
        fit.common_mode_terms(level, x, GAIN, BETA1, BETA3, VSHAPE, EVEN)


@pytest.mark.parametrize("garble", ["nan", "shape", "narrow", "falling", "gain"])
def test_common_mode_garbled_sweep(garble):
    level, x = antiphase_sweep(0.0206, 1.10)
    gain = GAIN
    if garble == "nan":
        x = x.copy()
        x[70] = np.nan
    elif garble == "shape":
        x = x[:-1]
    elif garble == "narrow":
        keep = np.abs(level) <= 0.1
        level, x = level[keep], x[keep]
    elif garble == "falling":
        level, x = level[::-1], x[::-1]
    else:
        gain = -GAIN
    with pytest.raises(ValueError):
        fit.common_mode_terms(level, x, gain, BETA1, BETA3, VSHAPE, EVEN)
