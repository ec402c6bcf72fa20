"""Writes the bench files under tests/cases/ in the format of ngspice wrdata.

The files are committed together with this script, which writes them all
again whenever it is run. The folder good/ holds one file a bench with known
figures, and garbled/ and truncated/ hold broken copies of some of them. The
wake record holds two wakes, and swapped/ holds the same wakes in the other
order. Each folder with a wake record also holds the ngspice log that the wake
post reads, and fallback/ holds a good record with the log of a run whose
operating point came from the transient fallback.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

F0 = 11.25e6
Q = 0.707
LP_GAIN = 0.98
DC_GAIN = 1000.0
POLE_LOW = 1e5
POLES_HIGH = (60e6, 30e6)
# wake record: EN rises, falls for a short OFF and rises again
EN_RISES = (100e-9, 1000e-9)
EN_FALL = 800e-9
RECORD_END = 1700e-9
DVDD = 1.2
STEP = 0.1
CLAMP_TAU = 10e-9
# edges of each wake from its EN rise, the LP time constant and that of the VBN line
WAKE_A = {"boost": 20e-9, "boost_end": 60e-9, "hold_end": 160e-9, "ready": 200e-9, "tau": 50e-9, "vbn_tau": 30e-9}
WAKE_B = {"boost": 30e-9, "boost_end": 70e-9, "hold_end": 180e-9, "ready": 240e-9, "tau": 40e-9, "vbn_tau": 35e-9}
# final level, error in parts, time constant and start of each line's decay, which is BOOST
# falling or, for vbpc, EN rising; None takes the wake's own VBN time constant
BIAS_LINES = {
    "vbn": (0.8, -0.1, None, "boost_end"),
    "vbp": (2.3, 0.02, 50e-9, "boost_end"),
    "vbnc": (1.95, 0.0, 1e-9, "boost_end"),
    "vbpc": (1.0, -0.3, 20e-9, "en"),
}
LOG_HEAD = """
Note: No compatibility mode selected!


Circuit: * run at tt, 3.3 v, 27 c

Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver
"""
LOG_GOOD = LOG_HEAD + """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 8751
"""
LOG_FALLBACK = LOG_HEAD + """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 8751
"""
OFFSET = 3.2e-3
THD_FREQ = 1e6
THD_AMPLITUDES = {"lp": (0.2, 0.002, 0.001), "bp": (0.15, 0.0, 0.0), "hp": (0.1, 0.0, 0.0005)}


def text(scale, sweep, vectors):
    names, columns = [scale], [np.asarray(sweep, dtype=float)]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def ac():
    freq = np.logspace(5, 9, 201)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * F0
    d = s**2 + s * w0 / Q + w0**2
    return text("frequency", freq, {"lp": LP_GAIN * w0**2 / d, "bp": s * w0 / Q / d, "hp": s**2 / d})


def loop():
    freq = np.logspace(0, 9, 271)
    s = 2j * np.pi * freq
    gains = {}
    for number, pole in enumerate(POLES_HIGH, start=1):
        gains[f"t{number}"] = DC_GAIN / ((1 + s / (2 * np.pi * POLE_LOW)) * (1 + s / (2 * np.pi * pole)))
    return text("frequency", freq, gains)


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def wake(first, second):
    edges = [(rise, values) for rise, values in zip(EN_RISES, (first, second))]
    marks = [EN_FALL, EN_FALL + 1e-9]
    for rise, values in edges:
        marks += [rise] + [rise + values[name] for name in ("boost", "boost_end", "hold_end", "ready")]
    points = np.concatenate([np.arange(0, round(RECORD_END / 2e-9) + 1) * 2e-9,
                             [t + d for t in marks for d in (-0.5e-9, -0.25e-9, 0.25e-9, 0.5e-9)]])
    # whole picoseconds, so that no two times print alike
    time = np.unique(np.round(points * 1e12)) / 1e12
    (rise1, wake1), (rise2, wake2) = edges

    en = ramp(time, [(0, 0), (rise1 - 0.5e-9, 0), (rise1 + 0.5e-9, DVDD), (EN_FALL - 0.5e-9, DVDD),
                     (EN_FALL + 0.5e-9, 0), (rise2 - 0.5e-9, 0), (rise2 + 0.5e-9, DVDD)])
    boost = ramp(time, [(0, 0)] + [(rise + values[name] + d, level) for rise, values in edges
                                   for name, d, level in (("boost", -0.5e-9, 0), ("boost", 0.5e-9, DVDD),
                                                          ("boost_end", -0.5e-9, DVDD), ("boost_end", 0.5e-9, 0))])
    hold = ramp(time, [(0, DVDD), (rise1 + wake1["hold_end"] - 0.5e-9, DVDD), (rise1 + wake1["hold_end"] + 0.5e-9, 0),
                       (EN_FALL, 0), (EN_FALL + 1e-9, DVDD), (rise2 + wake2["hold_end"] - 0.5e-9, DVDD),
                       (rise2 + wake2["hold_end"] + 0.5e-9, 0)])
    ready = ramp(time, [(0, 0), (rise1 + wake1["ready"] - 0.25e-9, 0), (rise1 + wake1["ready"] + 0.25e-9, DVDD),
                        (EN_FALL + 0.5e-9, DVDD), (EN_FALL + 1.5e-9, 0), (rise2 + wake2["ready"] - 0.25e-9, 0),
                        (rise2 + wake2["ready"] + 0.25e-9, DVDD)])

    # LP steps up in each wake and the clamps return it to mid-rail in OFF
    lp = np.where(time > rise1, STEP * (1 - np.exp(-(time - rise1) / wake1["tau"])), 0.0)
    at_fall = STEP * (1 - np.exp(-(EN_FALL - rise1) / wake1["tau"]))
    off = at_fall * np.exp(-(time - EN_FALL) / CLAMP_TAU)
    at_rise = at_fall * np.exp(-(rise2 - EN_FALL) / CLAMP_TAU)
    lp = np.where(time > EN_FALL, off, lp)
    lp = np.where(time > rise2, STEP + (at_rise - STEP) * np.exp(-(time - rise2) / wake2["tau"]), lp)

    vectors = {"en": en, "boost": boost, "hold": hold, "ready": ready, "lp": lp}
    for name, (final, error, tau, start) in BIAS_LINES.items():
        parts = []
        for rise, values in edges:
            begin = rise + (values["boost_end"] if start == "boost_end" else 0.0)
            decay = values["vbn_tau"] if tau is None else tau
            parts.append(final * (1 + error * np.exp(-np.maximum(time - begin, 0.0) / decay)))
        vectors[name] = np.where(time < EN_FALL, parts[0], parts[1])
    return text("time", time, vectors)


def mc():
    time = np.linspace(0, 1e-6, 501)
    return text("time", time, {"lp": OFFSET + 0.05 * np.exp(-time / 20e-9)})


def thd():
    time = np.arange(551) * 10e-9
    vectors = {}
    for name, amplitudes in THD_AMPLITUDES.items():
        wave = sum(a * np.sin(2 * np.pi * k * THD_FREQ * time + 0.3 * k) for k, a in enumerate(amplitudes, start=1))
        vectors[name] = np.where(time < 0.5e-6, 0.5, wave)
    return text("time", time, vectors)


def write(folder, name, content):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, name), "w") as file:
        file.write(content)


def main():
    good = {"ac.txt": ac(), "loop.txt": loop(), "wake.txt": wake(WAKE_A, WAKE_B), "mc.txt": mc(), "thd.txt": thd(),
            "run.log": LOG_GOOD}
    for name, content in good.items():
        write("good", name, content)
    write("swapped", "wake.txt", wake(WAKE_B, WAKE_A))
    write("swapped", "run.log", LOG_GOOD)
    write("fallback", "wake.txt", good["wake.txt"])
    write("fallback", "run.log", LOG_FALLBACK)

    # broken copies, one fault a file
    lines = good["ac.txt"].splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    write("garbled", "ac.txt", "".join(lines))
    write("garbled", "loop.txt", good["loop.txt"].replace(" t2 ", " t3 "))
    lines = good["mc.txt"].splitlines(keepends=True)
    lines[300] = " " + lines[300].split()[0] + "  nan \n"
    write("garbled", "mc.txt", "".join(lines))
    lines = good["wake.txt"].splitlines(keepends=True)
    lines[500], lines[501] = lines[501], lines[500]
    write("garbled", "wake.txt", "".join(lines))
    write("garbled", "run.log", LOG_GOOD)
    write("truncated", "thd.txt", good["thd.txt"][: len(good["thd.txt"]) // 2 + 20])
    write("truncated", "ac.txt", "")


if __name__ == "__main__":
    main()
