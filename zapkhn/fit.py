"""Fits of the conveyor terms of the Verilog-A model to AC and DC sweeps of one DDCC."""

import math

import numpy as np

# the lead of the Z copies and the output impedance are fitted below the follower's peaking
LOW_BAND = (1e6, 10e6)
POLE_BAND = (1e6, 30e6)


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise ValueError(f"{name}: frequency and response differ in shape")
    if len(freq) < 8:
        raise ValueError(f"{name}: {len(freq)} points are too few to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: the sweep holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError(f"{name}: frequencies do not rise from above zero")
    return freq, values


def _band(freq, band, name):
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 4:
        raise ValueError(f"{name}: the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    return inside


def _low(freq, values):
    return values[np.argmin(freq)]


def alpha_terms(freq, alpha, r1):
    """alpha0 and the whole capacitance at X from alpha(s) = alpha0 (1 + s r1 C)."""
    freq, alpha = _checked(freq, alpha, "alpha")
    alpha0 = float(_low(freq, alpha).real)
    if not 0.5 < alpha0 < 1.5:
        raise ValueError(f"alpha: alpha0 = {alpha0:.4g}, not a current copy of the X current")
    inside = _band(freq, LOW_BAND, "alpha")
    omega = 2 * math.pi * freq[inside]
    lead = (alpha[inside] / alpha0).imag
    capacitance = float(np.sum(omega * r1 * lead) / np.sum((omega * r1) ** 2))
    if capacitance <= 0:
        raise ValueError(f"alpha: the Z copies lag (C = {capacitance:.3g} F), the sign is swapped")
    return alpha0, capacitance


def output_impedance(freq, zx, c_all):
    """R_X and L_X of the follower, with the capacitance at X taken off the measured impedance."""
    freq, zx = _checked(freq, zx, "zx")
    inside = _band(freq, LOW_BAND, "zx")
    omega = 2 * math.pi * freq[inside]
    zout = 1 / (1 / zx[inside] - 1j * omega * c_all)
    resistance = float(np.mean(zout.real))
    inductance = float(np.sum(omega * zout.imag) / np.sum(omega ** 2))
    if resistance <= 0 or inductance <= 0:
        raise ValueError(f"zx: R_X = {resistance:.3g}, L_X = {inductance:.3g}, not a follower output")
    return resistance, inductance


def beta_terms(freq, beta, r1, c_all, rx, lx, sign=1):
    """beta0 and the time constant of one Y input, with the X output impedance against R1 and C taken out.

    A positive time constant is a pole, a negative one a lead.
    """
    freq, beta = _checked(freq, beta, "beta")
    omega = 2 * math.pi * freq
    load = 1 / (1 / r1 + 1j * omega * c_all)
    source = sign * beta * (1 + (rx + 1j * omega * lx) / load)
    beta0 = float(_low(freq, source).real)
    if not 0.5 < beta0 < 1.5:
        raise ValueError(f"beta: beta0 = {beta0:.4g} with sign {sign:+d}, the input sign is swapped")
    inside = _band(freq, POLE_BAND, "beta")
    lag = np.tan(-np.angle(source[inside]))
    tau = float(np.sum(omega[inside] * lag) / np.sum(omega[inside] ** 2))
    return beta0, tau


def capacitance(freq, admittance, band=LOW_BAND):
    """Mean capacitance of an admittance over a band."""
    freq, admittance = _checked(freq, admittance, "admittance")
    inside = _band(freq, band, "admittance")
    value = float(np.mean(admittance[inside].imag / (2 * math.pi * freq[inside])))
    if value < 0:
        raise ValueError(f"admittance: capacitance {value:.3g} F is negative")
    return value


def resistance(freq, admittance):
    """Resistance from the real part of an admittance at the lowest frequency."""
    freq, admittance = _checked(freq, admittance, "admittance")
    conductance = float(_low(freq, admittance).real)
    if conductance <= 0:
        raise ValueError(f"admittance: conductance {conductance:.3g} S is not positive")
    return 1 / conductance


def shape(level, vshape, even):
    t = vshape * np.tanh(np.asarray(level) / vshape)
    return t * (1 + even * t)


def _sweep(level, x, span, name, rising=False, slack=0.0):
    """A DC sweep as arrays, with the points within +-span, after checks that fail on a bad one."""
    level = np.asarray(level, dtype=float)
    x = np.asarray(x, dtype=float)
    if level.shape != x.shape or level.ndim != 1:
        raise ValueError(f"{name}: level and output differ in shape")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(x))):
        raise ValueError(f"{name}: the sweep holds a value that is not finite")
    if rising and np.any(np.diff(level) <= 0):
        raise ValueError(f"{name}: the level does not rise")
    inside = np.abs(level) <= span + slack
    if inside.sum() < 8 or level.min() > -0.9 * span or level.max() < 0.9 * span:
        raise ValueError(f"{name}: the sweep does not cover +-{span:g} V")
    return level, x, inside


def dc_shape(level, x, span=0.3):
    """vshape and even of x = beta t (1 + even t), t = vshape tanh(level / vshape), over +-span."""
    level, x, inside = _sweep(level, x, span, "dc")
    level, x = level[inside], x[inside] - np.interp(0.0, level[inside], x[inside])
    best = None
    for vshape in np.geomspace(0.1, 10.0, 201):
        t = vshape * np.tanh(level / vshape)
        basis = np.column_stack([t, t * t])
        coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
        residual = float(np.sum((basis @ coefficients - x) ** 2))
        if best is None or residual < best[0]:
            best = (residual, vshape, coefficients)
    _, vshape, (gain, quadratic) = best
    if gain <= 0:
        raise ValueError(f"dc: gain {gain:.3g} is not positive, the input sign is swapped")
    return float(vshape), float(quadratic / gain), float(gain)


def pairs(y1, y2, y3, kcm, kcm3):
    """X error from the two input pairs' transconductance ratio, 1 + kcm u + kcm3 u^3 with u = y2 - y3."""
    u = np.asarray(y2) - np.asarray(y3)
    return (np.asarray(y1) - np.asarray(y2)) * (kcm * u + kcm3 * u ** 3)


def common_mode_terms(level, x, gain, beta1, beta3, vshape, even, span=0.2):
    """kcm and kcm3 from X against Y1 with Y3 in antiphase about mid-rail.

    gain is the Y1 gain of the dc_shape fit, so x * beta1 / gain is the source voltage behind R_X.
    The shape of each input is taken out first, and what remains is fitted to pairs().
    """
    level, x, inside = _sweep(level, x, span, "antiphase", rising=True, slack=1e-9)
    if not gain > 0:
        raise ValueError(f"antiphase: Y1 gain {gain:.3g} is not positive")
    level = level[inside]
    source = (x[inside] - np.interp(0.0, level, x[inside])) * beta1 / gain

    # Y1 and Y3 cancel in antiphase, and their slopes add up if Y3 moved with Y1
    slope = np.polyfit(level, source, 3)[2]
    if abs(slope) > 0.2:
        raise ValueError(f"antiphase: X moves {slope:.3g} times Y1, so Y3 did not swing in antiphase")

    y1, y3 = shape(level, vshape, even), shape(-level, vshape, even)
    basis = np.column_stack([pairs(y1, 0.0, y3, 1.0, 0.0), pairs(y1, 0.0, y3, 0.0, 1.0)])
    (kcm, kcm3), *_ = np.linalg.lstsq(basis, source - beta1 * y1 - beta3 * y3, rcond=None)
    return float(kcm), float(kcm3)
