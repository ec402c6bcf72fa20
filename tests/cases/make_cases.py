"""Writes the bench files under tests/cases/ in the format of ngspice wrdata.

The files are committed together with this script, which was run once. The
folder good/ holds one file a bench with known figures, and garbled/ and
truncated/ hold broken copies of some of them.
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
T_EN = 100e-9
T_BOOST = 120e-9
T_BOOST_END = 160e-9
T_HOLD_END = 260e-9
T_READY = 300e-9
TAU = 50e-9
STEP = 0.1
# final level, error in parts, time constant and start of each line's decay
BIAS_LINES = {
    "vbn": (0.8, -0.1, 30e-9, T_BOOST_END),
    "vbp": (2.3, 0.02, 50e-9, T_BOOST_END),
    "vbnc": (1.95, 0.0, 1e-9, T_BOOST_END),
    "vbpc": (1.0, -0.3, 20e-9, T_EN),
}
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


def wake():
    edges = [T_EN, T_BOOST, T_BOOST_END, T_HOLD_END]
    time = np.union1d(np.arange(0, 751) * 2e-9,
                      [t + d for t in edges for d in (-0.5e-9, 0.5e-9)] + [T_READY - 0.25e-9, T_READY + 0.25e-9])
    en = np.interp(time, [T_EN - 0.5e-9, T_EN + 0.5e-9], [0.0, 1.2])
    boost = np.interp(time, [T_BOOST - 0.5e-9, T_BOOST + 0.5e-9, T_BOOST_END - 0.5e-9, T_BOOST_END + 0.5e-9],
                      [0.0, 1.2, 1.2, 0.0])
    hold = np.interp(time, [T_HOLD_END - 0.5e-9, T_HOLD_END + 0.5e-9], [1.2, 0.0])
    ready = np.interp(time, [T_READY - 0.25e-9, T_READY + 0.25e-9], [0.0, 1.2])
    lp = np.where(time > T_EN, STEP * (1 - np.exp(-(time - T_EN) / TAU)), 0.0)
    vectors = {"en": en, "boost": boost, "hold": hold, "ready": ready, "lp": lp}
    for name, (final, error, tau, start) in BIAS_LINES.items():
        vectors[name] = final * (1 + error * np.exp(-np.maximum(time - start, 0.0) / tau))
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
    good = {"ac.txt": ac(), "loop.txt": loop(), "wake.txt": wake(), "mc.txt": mc(), "thd.txt": thd()}
    for name, content in good.items():
        write("good", name, content)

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
    write("truncated", "thd.txt", good["thd.txt"][: len(good["thd.txt"]) // 2 + 20])
    write("truncated", "ac.txt", "")


if __name__ == "__main__":
    main()
