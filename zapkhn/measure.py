"""Figures of the zapkhn benches, computed from NumPy arrays."""

import numpy as np

DB3 = 10 * np.log10(2)
# a loop gain of the wrong sign reads near 180 deg at its lowest frequency
PHASE_AT_DC_DEG = 30.0


def lowpass_f3db(freq, h):
    """Frequency where |h| first falls 3 dB below its value at the lowest frequency."""
    x, y = _log_sweep(freq, h)
    level = y[0] - DB3
    below = np.nonzero(y < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency value")
    i = below[0]
    return 10 ** _cross(x[i - 1], y[i - 1], x[i], y[i], level)


def bandpass(freq, h):
    """Return f0, q, fl and fh of a band-pass response."""
    x, y = _log_sweep(freq, h)
    k = int(np.argmax(y))
    if k == 0 or k == len(y) - 1:
        raise ValueError("the peak lies at an end of the sweep")
    peak_x, peak_y = _vertex(x[k - 1:k + 2], y[k - 1:k + 2])
    level = peak_y - DB3

    low = np.nonzero(y[:k] < level)[0]
    high = np.nonzero(y[k + 1:] < level)[0]
    if low.size == 0 or high.size == 0:
        raise ValueError("the response does not fall 3 dB on both sides of the peak")
    i = low[-1]
    j = k + 1 + high[0]
    fl = 10 ** _cross(x[i], y[i], x[i + 1], y[i + 1], level)
    fh = 10 ** _cross(x[j - 1], y[j - 1], x[j], y[j], level)
    f0 = 10 ** peak_x
    return f0, f0 / (fh - fl), fl, fh


def gain_db(freq, h, f):
    """Gain in dB at frequency f, interpolated in log-frequency."""
    x, y = _log_sweep(freq, h)
    at = np.log10(f)
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{f:g} Hz lies outside the sweep")
    return float(np.interp(at, x, y))


def ideal_biquad(freq, f0, q):
    """Unit-gain LP, BP and HP responses of a biquad."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w0 = 2 * np.pi * f0
    d = s**2 + s * w0 / q + w0**2
    return {"lp": w0**2 / d, "bp": s * w0 / q / d, "hp": s**2 / d}


def response_error_db(freq, outputs, f0, q, band=(1e6, 45e6), floor_db=-20.0):
    """Largest deviation in dB from the ideal biquad, with its output and frequency.

    The deviation is taken at the sweep's points inside the band and at both band
    edges, where it is interpolated in log-frequency, so the sweep must reach both
    edges.
    """
    freq = np.asarray(freq, dtype=float)
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise ValueError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not cover the band "
                         f"from {band[0]:g} to {band[1]:g} Hz")
    inside = (freq > band[0]) & (freq < band[1])
    at = np.concatenate(([band[0]], freq[inside], [band[1]]))
    ideal = ideal_biquad(freq, f0, q)
    ideal_at = ideal_biquad(at, f0, q)
    worst = None
    for name, h in outputs.items():
        x, measured = _log_sweep(freq, h)
        deviation = np.interp(np.log10(at), x, measured - _db(ideal[name]))
        above = _db(ideal_at[name]) > floor_db
        if not above.any():
            continue
        error = np.where(above, np.abs(deviation), -1.0)
        i = int(np.argmax(error))
        if worst is None or error[i] > worst[0]:
            worst = (float(error[i]), name, float(at[i]))
    if worst is None:
        raise ValueError("the ideal biquad lies below the floor over the whole band")
    return worst


def phase_margin(freq, t):
    """Return the phase margin in degrees and the unity-gain frequency of a loop gain."""
    x, y = _log_sweep(freq, t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > PHASE_AT_DC_DEG:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at the lowest frequency")
    if y[0] <= 0:
        raise ValueError("the loop gain is not above 1 at the lowest frequency")
    below = np.nonzero(y <= 0)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1")
    i = below[0]
    unity = _cross(x[i - 1], y[i - 1], x[i], y[i], 0.0)
    margin = 180 + np.interp(unity, x[i - 1:i + 1], phase[i - 1:i + 1])
    return float(margin), 10 ** unity


def edge_time(time, signal, threshold, rising=True, after=None):
    """First time after 'after' at which the signal crosses the threshold."""
    time, level = _pair(time, np.asarray(signal, dtype=float) - threshold)
    if rising:
        hits = (level[:-1] < 0) & (level[1:] >= 0)
    else:
        hits = (level[:-1] > 0) & (level[1:] <= 0)
    i = np.nonzero(hits)[0]
    crossings = time[i] - level[i] * (time[i + 1] - time[i]) / (level[i + 1] - level[i])
    if after is not None:
        crossings = crossings[crossings >= after]
    if crossings.size == 0:
        direction = "rises" if rising else "falls"
        raise ValueError(f"the signal never {direction} through {threshold:g}")
    return float(crossings[0])


def wake(time, en, ready, lp):
    """Return ready_ns, lp_settle_ns and lp_at_ready_pct of a wake-up record."""
    time, lp = _pair(time, lp)
    threshold = np.max(en) / 2
    start = edge_time(time, en, threshold)
    ready_at = edge_time(time, ready, threshold, after=start)

    window = _tail(time, 0.05)
    final = _mean(time[window], lp[window])
    step = final - np.interp(start, time, lp)
    if abs(step) < 1e-3:
        raise ValueError(f"the lp step is {step * 1e3:.3g} mV, under 1 mV")

    settled, _ = _band_entry(time, lp, final, 0.01 * abs(step), "lp")
    if np.ptp(lp[window]) > 0.002 * abs(step):
        raise ValueError("lp still moves over the last 5 % of the record")

    at_ready = np.interp(ready_at, time, lp)
    return {
        "ready_ns": (ready_at - start) * 1e9,
        "lp_settle_ns": (settled - start) * 1e9,
        "lp_at_ready_pct": 100 * abs(at_ready - final) / abs(step),
    }


def wake_spans(time, en):
    """Index slices of the wakes of a record, one for each EN rise.

    A wake runs from the record's start or an EN fall to the next EN fall or the
    record's end, and must hold exactly one EN rise.
    """
    time, en = _pair(time, np.asarray(en, dtype=float))
    high = en > np.max(en) / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    bounds = [0, *falls.tolist(), len(time)]
    spans = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        count = np.count_nonzero((rises > first) & (rises < stop))
        if count != 1:
            raise ValueError(f"EN rises {count} times between {time[first] * 1e9:.4g} and "
                             f"{time[stop - 1] * 1e9:.4g} ns, where a wake has one rise")
        spans.append(slice(first, stop))
    return spans


def wake_pair(time, en, ready, lp):
    """Return ready_ns, lp_settle_ns and lp_at_ready_pct of a record of two wakes.

    Each figure is the worse of the two wakes. Each wake's own figures follow with
    its number before the unit (ready1_ns, ready2_ns).
    """
    time, lp = _pair(time, lp)
    en = np.asarray(en, dtype=float)
    ready = np.asarray(ready, dtype=float)
    spans = wake_spans(time, en)
    if len(spans) != 2:
        raise ValueError(f"two wakes expected, the record holds {len(spans)}")
    each = [wake(time[span], en[span], ready[span], lp[span]) for span in spans]
    figures = worst(each)
    for number, found in enumerate(each, start=1):
        for name, value in found.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}{number}_{unit}"] = value
    return figures


def worst(figures):
    """Largest value of each figure over a list of dicts with the same names."""
    if not figures:
        raise ValueError("no figures to compare")
    return {name: max(found[name] for found in figures) for name in figures[0]}


def bias_settle(time, boost, hold, lines, fit_span=20e-9):
    """Return bias_settle_ns, bias_at_release_pct and bias_tau_ns of the bias lines.

    bias_settle_ns runs from BOOST falling until every line stays within 1 % of
    its final value. bias_at_release_pct is the largest error of a line, in
    percent of its final value, when HOLD falls. bias_tau_ns is the longest time
    constant fitted to a line's last decay, from 1 % to 0.1 % with one sign.
    """
    time, boost = _pair(time, boost)
    _, hold = _pair(time, hold)
    start = edge_time(time, boost, np.max(boost) / 2, rising=False)
    release = edge_time(time, hold, np.max(hold) / 2, rising=False, after=start)
    window = _tail(time, 0.05)
    settle = 0.0
    at_release = 0.0
    taus = []
    for name, line in lines.items():
        _, line = _pair(time, line)
        final = _mean(time[window], line[window])
        band = 0.01 * abs(final)
        if band == 0:
            raise ValueError(f"{name} ends at 0 V")
        if np.ptp(line[window]) > 0.2 * band:
            raise ValueError(f"{name} still moves over the last 5 % of the record")

        error = line - final
        at_release = max(at_release, abs(np.interp(release, time, error)) / abs(final))
        entered, first = _band_entry(time, line, final, band, name, np.nonzero(time > start)[0][0])
        if entered is not None:
            settle = max(settle, entered - start)

        # last decade, cut at a zero crossing
        keep = (np.sign(error[first:]) == np.sign(error[first])) & (np.abs(error[first:]) > 0.1 * band)
        stop = np.nonzero(~keep)[0]
        last = first + (stop[0] if stop.size else len(keep))
        if last - first >= 10 and time[last - 1] - time[first] >= fit_span:
            slope = np.polyfit(time[first:last], np.log(np.abs(error[first:last])), 1)[0]
            if slope < 0:
                taus.append(-1 / slope)

    if not taus:
        raise ValueError("no bias line decays from 1 % to 0.1 % with one sign")
    return {
        "bias_settle_ns": settle * 1e9,
        "bias_at_release_pct": 100 * at_release,
        "bias_tau_ns": max(taus) * 1e9,
    }


def offset_mv(time, lp):
    """Mean of lp in mV over the last 10 % of the record."""
    time, lp = _pair(time, lp)
    window = _tail(time, 0.10)
    if window.sum() < 2:
        raise ValueError("the last 10 % of the record holds fewer than two points")
    drift = lp[window][-1] - lp[window][0]
    if abs(drift) > 1e-4:
        raise ValueError(f"lp drifts {drift * 1e3:.3g} mV over the last 10 % of the record")
    return _mean(time[window], lp[window]) * 1e3


def harmonic_amplitudes(time, signal, freq, count=9):
    """Amplitudes of harmonics 1 to count over the last whole periods of freq."""
    time, signal = _pair(time, signal)
    if not freq > 0:
        raise ValueError("the fundamental frequency must be positive")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise ValueError("the record is not uniformly sampled")
    if count * freq >= 0.5 / step:
        raise ValueError(f"harmonic {count} lies above the Nyquist frequency")

    per_period = 1 / (freq * step)
    periods = int(np.floor(len(time) / per_period + 1e-6))
    if periods < 2:
        raise ValueError("the record holds fewer than two periods")
    n = min(len(time), int(round(periods * per_period)))
    harmonics = np.arange(1, count + 1)
    basis = np.exp(-2j * np.pi * freq * np.outer(harmonics, time[-n:]))
    return 2 * np.abs(basis @ signal[-n:]) / n


def thd_dbc(amplitudes):
    """THD in dBc from the fundamental and harmonic amplitudes."""
    fundamental = amplitudes[0]
    rest = np.sqrt(np.sum(np.square(amplitudes[1:])))
    if not fundamental > 0 or not rest > 0:
        raise ValueError("the fundamental or the harmonics are zero")
    return float(20 * np.log10(rest / fundamental))


def _db(h):
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)


def _pair(scale, values):
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if scale.ndim != 1 or scale.shape != values.shape or len(scale) < 2:
        raise ValueError("the scale and the values must be 1-D, of equal length, at least two")
    if np.any(np.diff(scale) <= 0):
        raise ValueError("the scale is not increasing")
    return scale, values


def _log_sweep(freq, h):
    freq, h = _pair(freq, h)
    if freq[0] <= 0:
        raise ValueError("the sweep must start above 0 Hz")
    return np.log10(freq), _db(h)


def _cross(x0, y0, x1, y1, level):
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def _vertex(x, y):
    centre = x[1]
    a, b, c = np.polyfit(x - centre, y, 2)
    if a >= 0:
        return x[1], y[1]
    return centre - b / (2 * a), c - b * b / (4 * a)


def _band_entry(time, signal, final, band, name, first=0):
    """Time at which signal enters final +- band for good, from sample 'first' on, and the
    sample after it; None and 'first' when no sample from 'first' on lies outside the band."""
    outside = np.nonzero(np.abs(signal[first:] - final) > band)[0]
    if outside.size == 0:
        return None, first
    i = first + outside[-1]
    if i == len(signal) - 1:
        raise ValueError(f"{name} never enters its 1 % band")
    edge = final + np.sign(signal[i] - final) * band
    return _cross(time[i], signal[i], time[i + 1], signal[i + 1], edge), i + 1


def _tail(time, fraction):
    return time >= time[-1] - fraction * (time[-1] - time[0])


def _mean(time, values):
    if len(time) < 2:
        return float(values[-1])
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(time))
    return float(area / (time[-1] - time[0]))
