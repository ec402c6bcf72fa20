"""Datasheet plots from the run folders of signoff.

    python3 -m zapkhn.plots RUNS DOC [ac] [wake]

RUNS is the folder of a whole sign-off run or of a signoff sim run (build/signoff/zapkhn, or its spec
folder), DOC the folder for the PNG files. With no plot named, both are drawn, and a plot whose
bench is missing from RUNS is an error.

Needs matplotlib, which only this command imports.
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, wrdata

TYP = "typ (tt, 3.3 V, 27 C)"
LOGIC = ["en", "boost", "hold", "ready"]


def netlist(run):
    """How the run simulated the filter: the macro or the core from its extraction, or the schematic."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"plots: no {cells}")
    text = cells.read_text(errors="replace")
    for name in ("zapkhn", "core"):
        if f"* {name}, extracted by Magic" in text:
            return "extracted macro" if name == "zapkhn" else "extracted core"
    return "schematic"


AC_CORNERS = {"typ": "typ", "ss_hot": "ss_hot (highest f0)", "ff_cold": "ff_cold (lowest f0)"}


def ac(pyplot, runs, doc):
    figure, panels = pyplot.subplots(1, 3, sharey=True, figsize=(9, 3.4), dpi=100)
    for corner, label in AC_CORNERS.items():
        freq, found = wrdata.read(runs / "ac" / corner / "ac.txt", "frequency", ["lp", "bp", "hp"],
                                  complex_values=True)
        for axes, name in zip(panels, ("lp", "bp", "hp")):
            axes.semilogx(freq, 20 * np.log10(np.abs(found[name])), label=label)
    kinds = sorted({netlist(runs / "ac" / corner) for corner in AC_CORNERS})
    for axes, name in zip(panels, ("LP", "BP", "HP")):
        axes.set(xlim=(1e5, 2e8), ylim=(-40, 5), xlabel="frequency (Hz)", title=name)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("gain (dB)")
    panels[0].legend(fontsize=8)
    figure.suptitle(f"AC response, {', '.join(kinds)}")
    figure.tight_layout()
    figure.savefig(doc / "ac_corners.png")


def wake(pyplot, runs, doc):
    time, found = wrdata.read(runs / "wake" / "typ" / "wake.txt", "time", LOGIC + ["lp"])
    start = measure.edge_time(time, found["en"], np.max(found["en"]) / 2)
    time = (time - start) * 1e9
    shown = (time >= -20) & (time <= 700)
    figure, (logic, signal) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100,
                                              gridspec_kw={"height_ratios": [3, 2]})

    # one lane for each logic signal, top to bottom in wake order
    level = max(np.max(found[name]) for name in LOGIC)
    for lane, name in enumerate(LOGIC):
        offset = 1.5 * (len(LOGIC) - 1 - lane)
        logic.plot(time[shown], offset + found[name][shown] / level, color=f"C{lane}")
    logic.set_yticks([1.5 * (len(LOGIC) - 1 - lane) + 0.5 for lane in range(len(LOGIC))],
                     [name.upper() for name in LOGIC])
    logic.set_ylim(-0.3, 1.5 * len(LOGIC) - 0.2)
    logic.set_title(f"Wake from EN, {netlist(runs / 'wake' / 'typ')}, {TYP}")

    signal.plot(time[shown], found["lp"][shown] * 1e3, color="C4")
    signal.set(xlabel="time from EN rising (ns)", ylabel="LP - VMID (mV)")
    for axes in (logic, signal):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(doc / "wake_typ.png")


PLOTS = {"ac": ac, "wake": wake}


def main(argv):
    names = argv[3:] or list(PLOTS)
    if len(argv) < 3 or any(name not in PLOTS for name in names):
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    runs, doc = Path(argv[1]), Path(argv[2])
    if (runs / "spec").is_dir():
        runs = runs / "spec"
    for name in names:
        try:
            PLOTS[name](pyplot, runs, doc)
        except ValueError as error:
            sys.exit(f"zapkhn.plots {name}: {error}")


if __name__ == "__main__":
    main(sys.argv)
