"""Datasheet plots from the run folders of a sign-off run.

    python3 -m zapkhn.plots RUNS DOC    RUNS is build/signoff/zapkhn/spec, DOC the folder for the PNG files

Needs matplotlib, which only this command imports.
"""

import sys
from pathlib import Path

import numpy as np

from . import wrdata


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    runs, doc = Path(argv[1]), Path(argv[2])
    freq, found = wrdata.read(runs / "ac" / "typ" / "ac.txt", "frequency", ["lp", "bp", "hp"], complex_values=True)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for name in ("lp", "bp", "hp"):
        axes.semilogx(freq, 20 * np.log10(np.abs(found[name])), label=name.upper())
    axes.set(xlim=(1e5, 2e8), ylim=(-40, 5), xlabel="frequency (Hz)", ylabel="gain (dB)",
             title="AC response, schematic, typ (tt, 3.3 V, 27 C)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(doc / "ac_typ.png")

    time, found = wrdata.read(runs / "wake" / "typ" / "wake.txt", "time", ["en", "ready", "lp"])
    figure, (logic, signal) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    logic.plot(time * 1e9, found["en"], label="EN")
    logic.plot(time * 1e9, found["ready"], label="READY")
    logic.set(ylabel="V", title="Wake from EN, schematic, typ (tt, 3.3 V, 27 C)")
    logic.legend()
    signal.plot(time * 1e9, found["lp"] * 1e3)
    signal.set(xlabel="time (ns)", ylabel="LP - VMID (mV)")
    for axes in (logic, signal):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(doc / "wake_typ.png")


if __name__ == "__main__":
    main(sys.argv)
