"""Long records on the Verilog-A model: the THD sweep beside transistor points, and the on/off duty cycle."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from zapkhn import fit as fitting, measure, wrdata
from zapkhn.model import FALLBACK, bench_include

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CONFIG = "signoff/zapkhn.toml"

CORNERS = ["typ", "ss", "ff", "ss_hot", "ff_cold"]
AMPLITUDES_VPP = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
FREQUENCIES = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6]
OUTPUTS = ["lp", "bp", "hp"]
REFERENCE = (1e6, 0.4)
TRANSISTOR_POINTS = [(1e6, 0.2), (1e6, 0.6), (5e6, 0.4)]
LIMIT_DBC = -40.0
STEP = 1e-9
WINDOW = 2e-6
SPAN = 0.2
VMID = 1.65

MODEL_PARAM = ".param vpp=0.4 freq=1meg periods=2"
THD_SOURCE = "vin in_source 0 dc 1.65 sin(1.65 0.2 1meg)"
THD_TRAN = "tran 1n 3u 1u"
DUTY_PARAM = re.compile(r"^\.param cycles=(\S+) period=(\S+) width=(\S+) delay=(\S+)$", re.MULTILINE)
READY_DELAY = 480e-9
FINAL_SPAN = 200e-9
ERROR_LIMIT_PCT = 1.0
ERROR_BINS_PCT = [0.0, 0.01, 0.1, 1.0]

VA_PARAMETER = r"^\s*parameter real {name} = (\S+)"


def model_default(name):
    """A parameter's default in model/zapkhn.va."""
    found = re.search(VA_PARAMETER.format(name=name), (ROOT / "model" / "zapkhn.va").read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"model/zapkhn.va has no parameter {name}")
    return float(found.group(1))


FAILED = re.compile(r"^Error|simulation\(s\) aborted|fatal", re.MULTILINE | re.IGNORECASE)
STALLED = re.compile(r"timestep too small|no convergence|gmin stepping failed|source stepping failed",
                     re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SweepError(RuntimeError):
    pass


class NoConvergence(SweepError):
    pass


# runs

def signoff_sim(bench, corner, out, expected):
    """Run one signoff bench at one corner into out and return its run folder and its .spiceinit."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{' '.join(command)} failed, see {out / 'signoff.log'}")
    run = out / "spec" / bench / corner
    missing = [name for name in expected if not (run / name).is_file()]
    if missing:
        raise SweepError(f"{bench} at {corner} left no {', '.join(missing)} in {run}")
    spiceinit = out / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit} is missing")
    if not re.search(r"^set num_threads=1$", spiceinit.read_text(), re.MULTILINE):
        raise SweepError(f"{spiceinit} does not hold ngspice to one thread")
    return run, spiceinit


def ngspice(folder, deck="run.sp"):
    """Run a deck in its folder and return the wall time in seconds."""
    started = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    check_log(result.returncode, log, folder / deck)
    return clock.monotonic() - started


def check_log(returncode, log, deck):
    """Raise NoConvergence for a run that stopped without converging, SweepError for any other failure."""
    if returncode != 0 or FAILED.search(log):
        kind = NoConvergence if STALLED.search(log) else SweepError
        raise kind(f"ngspice failed on {deck}, see run.log beside it")
    if FALLBACK in log:
        raise SweepError(f"the operating point of {deck} came from ngspice's transient fallback, "
                         "see run.log beside it")


def prepare(folder, spiceinit, links=()):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for source in links:
        (folder / source.name).symlink_to(source.resolve())


def with_includes(text, includes):
    lines = [bench_include(line) for line in text.splitlines()]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]) + "\n"


def replace_line(text, old, new, where):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise SweepError(f"{where}: the line '{old}' appears {len(found)} times, not once")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def spice_value(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", token.strip().lower())
    if not match:
        raise ValueError(f"'{token}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# fitted model

class Fit:
    """The model bench's run at one corner: its fitted card, compiled model and kit header."""

    def __init__(self, corner, run, spiceinit):
        self.corner = corner
        self.run = run
        self.spiceinit = spiceinit
        self.card, self.values = read_card(run / "model_params.sp")


def read_card(path):
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    match = re.fullmatch(r"\.model zapkhn_fit zapkhn_va \(([^()]*)\)", text)
    if not match:
        raise SweepError(f"{path}: not one .model zapkhn_fit zapkhn_va line")
    values = {}
    for item in match.group(1).split():
        name, equals, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise SweepError(f"{path}: unreadable term '{item}'") from None
        if not equals or not math.isfinite(values[name]):
            raise SweepError(f"{path}: unreadable term '{item}'")
    for name in ("vshape", "even", "kcm", "kcm3", "beta1", "beta3"):
        if name not in values:
            raise SweepError(f"{path}: no {name}")
    return text, values


def fit_corner(corner, work):
    run, spiceinit = signoff_sim("model_wake", corner, work / f"model_{corner}",
                                 ["model_params.sp", "zapkhn.osdi", "header.spice", "cells.spice",
                                  "model_dc_y1.txt", "model_antiphase.txt"])
    return Fit(corner, run, spiceinit)


# distortion

def label(freq, vpp):
    return f"{freq / 1e6:g}mhz_{vpp * 1e3:.0f}mvpp"


def window_periods(freq, step=STEP, window=WINDOW):
    """Whole periods in a record of at least two periods and at least window, sampled every step."""
    per_period = 1 / (freq * step)
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise SweepError(f"{freq:g} Hz puts no whole number of {step:g} s steps in a period")
    return max(2, math.ceil(window * freq - 1e-9))


def record_thd(path, freq, names=OUTPUTS):
    """THD in dBc and the harmonic amplitudes 1 to 9 of each named output of a wrdata record."""
    time, found = wrdata.read(path, "time", names)
    figures = {}
    for name in names:
        amplitudes = measure.harmonic_amplitudes(time, found[name], freq)
        figures[name] = {"thd": measure.thd_dbc(amplitudes), "harmonics": amplitudes}
    return figures


def model_point(fit, folder, freq, vpp):
    periods = window_periods(freq)
    text = (BENCHES / "model_thd.sp").read_text()
    text = replace_line(text, MODEL_PARAM, f".param vpp={vpp:g} freq={freq:g} periods={periods}",
                        "benches/model_thd.sp")
    prepare(folder, fit.spiceinit, [fit.run / "zapkhn.osdi"])
    includes = [fit.run / "header.spice", fit.run / "cells.spice", fit.run / "model_params.sp"]
    (folder / "run.sp").write_text(with_includes(text, includes))
    seconds = ngspice(folder)
    return record_thd(folder / "model_thd.txt", freq), seconds


def transistor_point(thd_run, spiceinit, folder, freq, vpp):
    if abs(WINDOW * freq - round(WINDOW * freq)) > 1e-6:
        raise SweepError(f"the thd bench's 2 us record holds no whole number of periods at {freq:g} Hz")
    window_periods(freq)
    text = (thd_run / "run.sp").read_text()
    if sum(line.strip() == THD_TRAN for line in text.splitlines()) != 1:
        raise SweepError(f"run.sp of the thd bench holds no single '{THD_TRAN}', so its record length is unknown")
    text = replace_line(text, THD_SOURCE, f"vin in_source 0 dc 1.65 sin(1.65 {vpp / 2:g} {freq:g})",
                        "run.sp of the thd bench")
    prepare(folder, spiceinit)
    shutil.copyfile(thd_run / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(text)
    seconds = ngspice(folder)
    return record_thd(folder / "thd.txt", freq), seconds


def worst_corner(lp_thd):
    """Corner whose LP THD in dBc is highest."""
    if not lp_thd:
        raise ValueError("no corner to choose from")
    return max(lp_thd, key=lambda corner: lp_thd[corner])


def quadratic(level, x, span=SPAN):
    """Linear and square coefficients of a cubic fitted to x over level within +-span."""
    level = np.asarray(level, dtype=float)
    x = np.asarray(x, dtype=float)
    if level.shape != x.shape or level.ndim != 1:
        raise ValueError("level and output differ in shape")
    inside = np.abs(level) <= span + 1e-12
    if inside.sum() < 8 or level[inside].min() > -0.9 * span or level[inside].max() < 0.9 * span:
        raise ValueError(f"the sweep does not cover +-{span:g} V")
    cubic, square, linear, _ = np.polyfit(level[inside], x[inside], 3)
    return float(linear), float(square)


def antiphase(fit):
    """X of U1 against Y1 with Y3 in antiphase, on the extracted ddcc and on the model, each over its Y1 gain.

    The transistor sweeps are those that the model bench fitted the model to.
    """
    level_y1, single = wrdata.read(fit.run / "model_dc_y1.txt", "v-sweep", ["x"])
    gain, _ = quadratic(level_y1 - VMID, single["x"])
    level, found = wrdata.read(fit.run / "model_antiphase.txt", "v-sweep", ["x"])
    level = level - VMID
    _, square = quadratic(level, found["x"])

    # the model's X source of U1 with the same inputs
    values = fit.values
    y1 = fitting.shape(level, values["vshape"], values["even"])
    y3 = fitting.shape(-level, values["vshape"], values["even"])
    model_gain, _ = quadratic(level, values["beta1"] * y1)
    model_curve = (values["beta1"] * y1 + values["beta3"] * y3
                   + fitting.pairs(y1, 0.0, y3, values["kcm"], values["kcm3"]))
    _, model_square = quadratic(level, model_curve)
    return {"level": level,
            "transistors": {"curve": found["x"] / gain, "square": square / gain},
            "model": {"curve": model_curve / model_gain, "square": model_square / model_gain}}


def curve_harmonic(level, curve, amplitude, order=2, samples=4096):
    """Harmonic of a static curve driven by a sine of the given peak, in dB against that peak."""
    level = np.asarray(level, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if level.shape != curve.shape or level.ndim != 1 or np.any(np.diff(level) <= 0):
        raise ValueError("the curve's level must rise and match its values")
    if not (level[0] <= -amplitude and level[-1] >= amplitude):
        raise ValueError(f"the curve does not cover +-{amplitude:g} V")
    phase = np.linspace(0, 2 * np.pi, samples, endpoint=False)
    driven = np.interp(amplitude * np.sin(phase), level, curve)
    harmonic = 2 * abs(np.mean(driven * np.exp(-1j * order * phase)))
    return 20 * math.log10(harmonic / amplitude)


# duty cycle

def crossings(time, signal, threshold, rising=True):
    level = np.asarray(signal, dtype=float) - threshold
    if rising:
        hits = (level[:-1] < 0) & (level[1:] >= 0)
    else:
        hits = (level[:-1] > 0) & (level[1:] <= 0)
    i = np.nonzero(hits)[0]
    return time[i] - level[i] * (time[i + 1] - time[i]) / (level[i + 1] - level[i])


def time_mean(time, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def duty_errors(time, en, lp, ready_delay=READY_DELAY, final_span=FINAL_SPAN):
    """EN rising edges and the LP error ready_delay after each, in percent of that cycle's step.

    The final value of a cycle is the mean of LP over the last final_span before EN falls.
    """
    time = np.asarray(time, dtype=float)
    en = np.asarray(en, dtype=float)
    lp = np.asarray(lp, dtype=float)
    if time.ndim != 1 or time.shape != en.shape or time.shape != lp.shape or len(time) < 2:
        raise ValueError("time, EN and LP must be 1-D and of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    threshold = np.max(en) / 2
    rises = crossings(time, en, threshold)
    falls = crossings(time, en, threshold, rising=False)
    if rises.size == 0:
        raise ValueError("EN never rises")

    errors = []
    for number, rise in enumerate(rises, start=1):
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"EN rises in cycle {number} and never falls")
        fall = later[0]
        if fall - rise < ready_delay + final_span:
            raise ValueError(f"EN is high for {(fall - rise) * 1e9:.4g} ns in cycle {number}, too short to judge")
        window = (time >= fall - final_span) & (time <= fall)
        if window.sum() < 2:
            raise ValueError(f"fewer than two points of LP before EN falls in cycle {number}")
        final = time_mean(time[window], lp[window])
        step = final - np.interp(rise, time, lp)
        if abs(step) < 1e-3:
            raise ValueError(f"the LP step of cycle {number} is {step * 1e3:.3g} mV, under 1 mV")
        if np.ptp(lp[window]) > 0.002 * abs(step):
            raise ValueError(f"LP still moves before EN falls in cycle {number}")
        at_ready = np.interp(rise + ready_delay, time, lp)
        errors.append(100 * abs(at_ready - final) / abs(step))
    return rises, np.array(errors)


def error_summary(errors, limit=ERROR_LIMIT_PCT):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no cycle to judge")
    worst = int(np.argmax(errors))
    return {"cycles": int(errors.size), "worst_pct": float(errors[worst]), "worst_cycle": worst + 1,
            "mean_pct": float(np.mean(errors)), "over_limit": int(np.sum(errors > limit))}


def mean_current(time, current, span):
    """Mean of current over the last span of the record, trapezoidal between the simulator's points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise ValueError("the record is shorter than the span to average")
    inside = time > start
    edge_time = np.concatenate([[start], time[inside]])
    edge_current = np.concatenate([[np.interp(start, time, current)], current[inside]])
    return time_mean(edge_time, edge_current)


# records

def number(value, digits=1):
    return f"{value:.{digits}f}"


def megahertz(freq):
    return f"{freq / 1e6:g}"


def netlist_kind(cells):
    return "core extracted" if "extracted by Magic" in cells.read_text(errors="replace") else "core from its schematic"


def thd_table(results, corner, output):
    head = "| input (mVpp) | " + " | ".join(f"{megahertz(freq)} MHz" for freq in FREQUENCIES) + " |"
    rows = [head, "|---" * (len(FREQUENCIES) + 1) + "|"]
    for vpp in AMPLITUDES_VPP:
        cells = []
        for freq in FREQUENCIES:
            found = results[(corner, freq, vpp)]
            cells.append("no convergence" if found is None else number(found[output]["thd"]))
        rows.append(f"| {vpp * 1e3:.0f} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def amplitude_table(results, corner, vpp):
    head = "| output | " + " | ".join(f"{megahertz(freq)} MHz" for freq in FREQUENCIES) + " |"
    rows = [head, "|---" * (len(FREQUENCIES) + 1) + "|"]
    for output in OUTPUTS:
        cells = []
        for freq in FREQUENCIES:
            found = results[(corner, freq, vpp)]
            cells.append("" if found is None else f"{2 * found[output]['harmonics'][0] * 1e3:.4g}")
        rows.append(f"| {output.upper()} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def spoken_list(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def failed_points(results):
    return [f"{corner} at {megahertz(freq)} MHz and {vpp * 1e3:.0f} mVpp"
            for (corner, freq, vpp), found in results.items() if found is None]


def over_table(results, corners, limit=LIMIT_DBC):
    head = "| corner | output | " + " | ".join(f"{megahertz(freq)} MHz" for freq in FREQUENCIES) + " |"
    rows = [head, "|---" * (len(FREQUENCIES) + 2) + "|"]
    for corner in corners:
        for output in OUTPUTS:
            cells = []
            for freq in FREQUENCIES:
                found = [(vpp, results[(corner, freq, vpp)]) for vpp in AMPLITUDES_VPP]
                over = [f"{vpp * 1e3:.0f}" for vpp, point in found
                        if point is not None and point[output]["thd"] > limit]
                cells.append(", ".join(over) or "none")
            rows.append(f"| {corner} | {output.upper()} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def harmonic_text(harmonics):
    return ", ".join(f"H{order} {20 * math.log10(harmonics[order - 1] / harmonics[0]):.1f}" for order in (2, 3))


def second_dbc(harmonics):
    return 20 * math.log10(harmonics[1] / harmonics[0])


def write_thd_record(path, command, state):
    results, reference, worst = state["results"], state["reference"], state["worst"]
    transistors, check, worst_transistors = state["transistors"], state["antiphase"], state["worst_transistors"]
    model_ref = results[("typ",) + REFERENCE]["lp"]
    transistor_ref = transistors[REFERENCE]["lp"]
    difference = model_ref["thd"] - transistor_ref["thd"]
    corners = ["typ"] if worst == "typ" else ["typ", worst]
    typ_ref = results[("typ",) + REFERENCE]

    lines = [
        "# THD sweep on the model",
        "",
        "The LP, BP and HP distortion of the Verilog-A model (model/zapkhn.va) was swept over input amplitude "
        "and frequency at typ and at the corner where its LP THD at 1 MHz and 400 mVpp is highest, with a few "
        f"points on transistors beside it. Every figure below comes from one run of `{command}`, which "
        "`make sweep-thd` calls and which writes this file and doc/sweep_thd.png. The file is generated, so it "
        "is not edited by hand.",
        "",
        "## Runs",
        "",
        "The model's terms at each corner were fitted by the model_wake bench "
        f"(`signoff sim {CONFIG} model_wake --corner CORNER -j 1 --out {state['work']}/model_CORNER`), which fits "
        "them, large-signal shape included, to the extracted ddcc and the kit's passives. The model deck, benches/model_thd.sp, feeds a sine "
        "around 1.65 V through 1 kohm, holds ENABLE high and BOOST and HOLD low through stdcell drivers on DVDD, "
        "and loads LP, BP and HP each with the IN pin of a model section. It runs with 1 ns steps, settles for "
        "1 us and then records a whole number of periods (at least two, and at least 2 us). THD counts "
        "harmonics 2 to 9 over that record.",
        "",
        f"The transistor points come from the thd bench (`signoff sim {CONFIG} thd --corner CORNER -j 1 --out "
        f"{state['work']}/thd_CORNER`), with the {state['netlist']} and the level shifters and drivers from their "
        "schematics. The 1 MHz, 400 mVpp points are that bench's own runs. The others are copies of its run "
        "deck at typ in which only the source line was changed. ngspice 45 ran every deck on one thread.",
        "",
    ]

    for corner in corners:
        if corner != "typ":
            lines += ["## Worst corner", "",
                      "| corner | model LP THD at 1 MHz, 400 mVpp (dBc) |", "|---|---|"]
            lines += [f"| {name} | {number(reference[name], 2)} |" for name in CORNERS]
            lines += ["", f"The highest is {worst}, where the whole sweep was repeated below.", ""]
        for output in OUTPUTS:
            lines += [f"## {output.upper()} THD at {corner}", "",
                      f"THD in dBc on the model, by input amplitude and frequency.", "",
                      thd_table(results, corner, output), ""]
        lines += [f"Output amplitude in mVpp on the model at {corner} with 400 mVpp in:", "",
                  amplitude_table(results, corner, 0.4), ""]
        if corner == "typ":
            lines += [
                f"At 1 MHz and 400 mVpp BP reads {typ_ref['bp']['thd'] - typ_ref['lp']['thd']:.1f} dB and HP "
                f"{typ_ref['hp']['thd'] - typ_ref['lp']['thd']:.1f} dB above LP. Below f0 they follow the first and "
                "second derivative of LP, which raise its second harmonic by 6 and 12 dB against the fundamental. "
                "Far below f0 both outputs are small, so their THD is taken against a small fundamental.",
                "",
                "![LP THD against input amplitude at typ, Verilog-A model and transistors](../sweep_thd.png)",
                "",
            ]
    if worst == "typ":
        lines += ["## Worst corner", "", "| corner | model LP THD at 1 MHz, 400 mVpp (dBc) |", "|---|---|"]
        lines += [f"| {name} | {number(reference[name], 2)} |" for name in CORNERS]
        lines += ["", "The highest is typ itself, so the sweep ran at typ alone.", ""]

    lines += ["## Transistor points", "", "THD in dBc.", "",
              "| corner | frequency (MHz) | input (mVpp) | LP model | LP transistors | BP model | BP transistors "
              "| HP model | HP transistors |",
              "|---|---|---|---|---|---|---|---|---|"]
    rows = [("typ", point, transistors[point]) for point in [REFERENCE] + TRANSISTOR_POINTS]
    if worst_transistors is not None:
        rows.append((worst, REFERENCE, worst_transistors))
    for corner, (freq, vpp), found in rows:
        model = results.get((corner, freq, vpp))
        cells = []
        for output in OUTPUTS:
            cells.append("no convergence" if model is None else number(model[output]["thd"]))
            cells.append(number(found[output]["thd"]))
        lines.append(f"| {corner} | {megahertz(freq)} | {vpp * 1e3:.0f} | " + " | ".join(cells) + " |")
    lines.append("")

    gaps = []
    for corner, (freq, vpp), found in rows:
        model = results.get((corner, freq, vpp))
        if (corner, freq, vpp) != ("typ",) + REFERENCE and model is not None:
            gap = model["lp"]["thd"] - found["lp"]["thd"]
            gaps.append(f"{abs(gap):.1f} dB {'low' if gap < 0 else 'high'} at {corner}, {megahertz(freq)} MHz "
                        f"and {vpp * 1e3:.0f} mVpp")
    lines += [
        "## Model against transistors",
        "",
        f"At typ, 1 MHz and 400 mVpp the model gives an LP THD of {number(model_ref['thd'], 2)} dBc and the "
        f"transistors {number(transistor_ref['thd'], 2)} dBc, so the model reads {abs(difference):.1f} dB "
        f"{'low' if difference < 0 else 'high'}. The second harmonic dominates both "
        f"(model {harmonic_text(model_ref['harmonics'])}, transistors {harmonic_text(transistor_ref['harmonics'])}, "
        "in dBc). At the other transistor points the model reads " + spoken_list(gaps) + ".",
        "",
        "Well below f0 the integrators hold HP near VMID, so U1 forces its Y1 and Y3 terms to cancel while IN "
        "and LP swing in antiphase, and the even part of that sum sets the LP second harmonic. In the conveyor "
        "the Y1/Y2 and Y3/XS pairs then move their common modes in opposite directions, and the ratio of their "
        "transconductances follows. The model carries each input's own shape, fitted to a DC sweep of Y1 "
        "alone, and that ratio as kcm and kcm3, fitted over +-0.2 V to a DC sweep of Y1 with Y3 in antiphase "
        "(benches/model_dc.sp on the extracted ddcc, in the model_wake bench). X of the antiphase sweep against Y1, "
        "over the gain of Y1 alone, is the error that LP must take on to cancel it, so driving that curve with "
        "the input sine predicts the LP harmonics below f0. The model's U1 terms give its own curve in the same "
        "way. Over +-0.2 V the square term of the curve is "
        f"{check['transistors']['square']:.4f} per volt on transistors and {check['model']['square']:.4f} on "
        "the model (typ, kcm "
        f"{state['fit_typ']['kcm']:.4g} per volt, kcm3 {state['fit_typ']['kcm3']:.4g} per cubic volt).",
        "",
        "| input at 1 MHz (mVpp) | LP H2 predicted, transistors | LP H2 simulated, transistors "
        "| LP H2 predicted, model | LP H2 simulated, model |",
        "|---|---|---|---|---|",
    ]
    misses = []
    for point in sorted([REFERENCE] + TRANSISTOR_POINTS, key=lambda point: point[1]):
        freq, vpp = point
        model = results.get(("typ", freq, vpp))
        if freq != REFERENCE[0] or model is None:
            continue
        cells = []
        for name, found in (("transistors", transistors[point]), ("model", model)):
            predicted = curve_harmonic(check["level"], check[name]["curve"], vpp / 2)
            simulated = second_dbc(found["lp"]["harmonics"])
            misses.append(abs(predicted - simulated))
            cells += [f"{predicted:.1f}", f"{simulated:.1f}"]
        lines.append(f"| {vpp * 1e3:.0f} | " + " | ".join(cells) + " |")
    lines += ["", "Harmonics are in dBc.", ""]
    if max(misses) <= 2:
        lines += [
            f"The DC curves predict every simulated second harmonic at 1 MHz within {max(misses):.1f} dB. "
            "The fit spans the linear input range (+-0.2 V), and the transistors' curve beyond it is not fitted. "
            "At 5 MHz BP and HP are no longer small against LP, so the DC curve does not apply there, and the "
            "gap at that point was not traced.",
            "",
        ]
    else:
        lines += [f"The DC curves miss a simulated second harmonic at 1 MHz by up to {max(misses):.1f} dB, so "
                  "this check does not account for the gap.", ""]

    over = [f"{output.upper()} at {corner}, {megahertz(freq)} MHz and {vpp * 1e3:.0f} mVpp "
            f"({number(found[output]['thd'])} dBc)"
            for corner, (freq, vpp), found in rows for output in OUTPUTS if found[output]["thd"] > LIMIT_DBC]
    lines += ["## Failures", "",
              "Points that did not converge: " + (", ".join(failed_points(results)) or "none") + ".", "",
              f"The model points worse than {LIMIT_DBC:.0f} dBc are given below by their input amplitudes in mVpp.",
              "", over_table(results, corners), "",
              f"Transistor points worse than {LIMIT_DBC:.0f} dBc:", ""]
    lines += [f"- {text}" for text in over] or ["- none"]
    lines.append("")

    lines += ["## Run times", "", "| step | wall time (s) |", "|---|---|"]
    lines += [f"| {step} | {seconds:.0f} |" for step, seconds in state["times"].items()]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def plot_thd(path, results, transistors, command, kind):
    try:
        import matplotlib
    except ImportError:
        raise SweepError("matplotlib is not installed in this Python, make sweep-thd installs it") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=100)
    for index, freq in enumerate(FREQUENCIES):
        points = [(vpp * 1e3, results[("typ", freq, vpp)]["lp"]["thd"]) for vpp in AMPLITUDES_VPP
                  if results[("typ", freq, vpp)] is not None]
        if points:
            x, y = zip(*points)
            axes.plot(x, y, marker="o", markersize=3, color=f"C{index}", label=f"{megahertz(freq)} MHz")
    for freq, vpp in transistors:
        index = FREQUENCIES.index(freq)
        axes.plot(vpp * 1e3, transistors[(freq, vpp)]["lp"]["thd"], marker="x", markersize=8, color=f"C{index}",
                  linestyle="none")
    axes.axhline(LIMIT_DBC, color="0.4", linewidth=0.8, linestyle="--")
    axes.set(xlabel="input (mVpp)", ylabel="LP THD (dBc)",
             title=f"LP THD at typ, Verilog-A model (lines)\nand transistors with the {kind} (x)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.text(0.01, 0.01, command, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def thd(args, command):
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    times = {}

    started = clock.monotonic()
    fits = {corner: fit_corner(corner, work) for corner in CORNERS}
    times["model bench at five corners"] = clock.monotonic() - started

    results = {}
    seconds = 0.0
    reference = {}
    for corner in CORNERS:
        results[(corner,) + REFERENCE], spent = model_point(fits[corner], work / "points" / corner / label(*REFERENCE),
                                                            *REFERENCE)
        reference[corner] = results[(corner,) + REFERENCE]["lp"]["thd"]
        seconds += spent
    worst = worst_corner(reference)

    for corner in ["typ"] if worst == "typ" else ["typ", worst]:
        for freq in FREQUENCIES:
            for vpp in AMPLITUDES_VPP:
                if (corner, freq, vpp) in results:
                    continue
                try:
                    results[(corner, freq, vpp)], spent = model_point(fits[corner],
                                                                      work / "points" / corner / label(freq, vpp),
                                                                      freq, vpp)
                    seconds += spent
                except NoConvergence as error:
                    print(f"sweep thd: {error}", file=sys.stderr)
                    results[(corner, freq, vpp)] = None
    times["model points"] = seconds

    started = clock.monotonic()
    thd_run, thd_spiceinit = signoff_sim("thd", "typ", work / "thd_typ", ["run.sp", "cells.spice", "thd.txt"])
    transistors = {REFERENCE: record_thd(thd_run / "thd.txt", REFERENCE[0])}
    times["thd bench at typ, transistors"] = clock.monotonic() - started
    worst_transistors = None
    if worst != "typ":
        started = clock.monotonic()
        worst_run, _ = signoff_sim("thd", worst, work / f"thd_{worst}", ["run.sp", "cells.spice", "thd.txt"])
        worst_transistors = record_thd(worst_run / "thd.txt", REFERENCE[0])
        times[f"thd bench at {worst}, transistors"] = clock.monotonic() - started
    for freq, vpp in TRANSISTOR_POINTS:
        transistors[(freq, vpp)], spent = transistor_point(thd_run, thd_spiceinit,
                                                           work / "transistors" / label(freq, vpp), freq, vpp)
        times[f"transistors, {megahertz(freq)} MHz, {vpp * 1e3:.0f} mVpp"] = spent

    check = antiphase(fits["typ"])

    state = {"results": results, "reference": reference, "worst": worst, "transistors": transistors,
             "worst_transistors": worst_transistors, "antiphase": check, "times": times,
             "fit_typ": fits["typ"].values,
             "netlist": netlist_kind(thd_run / "cells.spice"), "work": os.path.relpath(work, ROOT)}
    write_thd_record(args.record, command, state)
    plot_thd(args.plot, results, transistors, command, state["netlist"])

    failed = [key for key, found in results.items() if found is None]
    if failed:
        print(f"sweep thd: {len(failed)} points did not converge, listed in {args.record}", file=sys.stderr)
        return 1
    print(f"sweep thd: worst corner {worst}, LP THD at 1 MHz 400 mVpp {reference['typ']:.2f} dBc on the model, "
          f"{transistors[REFERENCE]['lp']['thd']:.2f} dBc on transistors at typ")
    return 0


def duty_deck(cycles):
    text = (BENCHES / "model_duty.sp").read_text()
    found = DUTY_PARAM.findall(text)
    if len(found) != 1:
        raise SweepError("benches/model_duty.sp: no single .param cycles= period= width= delay= line")
    count, period, width, delay = found[0]
    if cycles is not None:
        text = DUTY_PARAM.sub(f".param cycles={cycles} period={period} width={width} delay={delay}", text)
        count = str(cycles)
    return text, {"cycles": int(spice_value(count)), "period": spice_value(period), "width": spice_value(width),
                  "delay": spice_value(delay)}


def write_duty_record(path, command, state):
    summary, timing = state["summary"], state["timing"]
    errors = state["errors"]
    bins = ERROR_BINS_PCT + [math.inf]
    lines = [
        "# On/off duty cycle on the model",
        "",
        f"The Verilog-A model (model/zapkhn.va) was switched on and off by EN for {timing['cycles']:,} cycles at "
        f"typ, with the terms that the model_wake bench fits at typ. Every figure below comes from one run of "
        f"`{command}`, which `make duty-cycle` calls and which writes this file. The file is generated, so it is "
        "not edited by hand.",
        "",
        "## Bench",
        "",
        "The deck is benches/model_duty.sp, run by ngspice 45 on one thread as one transient.",
        "",
        "| item | setting |",
        "|---|---|",
        f"| corner | typ (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), terms from `signoff sim {CONFIG} model_wake --corner typ "
        f"-j 1 --out {state['work']}/model_typ` |",
        f"| EN | {timing['period'] * 1e6:g} us period, high for {timing['width'] * 1e6:g} us "
        f"({100 * timing['width'] / timing['period']:g} %), first rise at {timing['delay'] * 1e6:g} us, 100 ps "
        "edges through 50 ohm and sg13g2_buf_2 on DVDD, loaded by a sg13g2_buf_1 input |",
        f"| model | sequenced=0, so ENABLE is EN and an internal ramp releases the HOLD clamps "
        f"{model_default('thold') * 1e9:.0f} ns after ENABLE rises |",
        "| IN | VMID + 100 mV through 1 kohm |",
        "| IBIAS | a PMOS mirror (benches/reference.sp) set by 20 uA for each section, its diode leg on a bench "
        "supply of its own and its output leg on the AVDD of the section that it feeds |",
        "| loads | LP, BP and HP each drive the IN pin of a model section, held on from a supply of its own |",
        "| steps | at most 20 ns (tmax), Gear integration |",
        "",
        f"READY is taken as EN rising + {READY_DELAY * 1e9:.0f} ns, since no sequencer runs in this deck, which "
        "is the bound that the sequencer bench asserts; the sequencer raises it earlier. "
        "The LP error of a cycle is the distance of LP from that "
        "cycle's final value, the mean over the last "
        f"{FINAL_SPAN * 1e9:.0f} ns before EN falls, in percent of the step from LP at EN rising to that value.",
        "",
        f"When on, the model draws iq_on ({model_default('iq_on') * 1e3:g} mA) from AVDD, the iq bench's "
        "figure at typ less the 20 uA of the reference, and the reference's output leg adds its 20 uA through "
        f"the IBIAS pin, which the model holds at {model_default('rbias_on') * 20e-6:.2f} V "
        f"({model_default('rbias_on') / 1e3:g} kohm). When off, "
        f"the model draws iq_off ({model_default('iq_off') * 1e9:g} nA), set by hand near the pd bench's figure, "
        "which is taken at ff, where leakage is highest. The pin is then opened, so the output leg saturates "
        f"against AVDD and passes only the pin's leakage ({model_default('rbias_off') / 1e9:g} Gohm). The boost "
        "current is not modelled, so the mean current leaves out the wake boost.",
        "",
        "## Results",
        "",
        "| figure | value |",
        "|---|---|",
        f"| cycles judged | {summary['cycles']:,} |",
        f"| worst LP error at READY | {summary['worst_pct']:.4g} % (cycle {summary['worst_cycle']}) |",
        f"| mean LP error at READY | {summary['mean_pct']:.4g} % |",
        f"| cycles above {ERROR_LIMIT_PCT:g} % | {summary['over_limit']} |",
        f"| LP error at READY, first cycle (from the operating point) | {errors[0]:.4g} % |",
        f"| mean AVDD current over the last {timing['cycles']:,} periods | {state['mean_current'] * 1e6:.2f} uA |",
        f"| AVDD current, EN high, last cycle | {state['on_current'] * 1e3:.4f} mA |",
        f"| AVDD current, EN low, before the last cycle | {state['off_current'] * 1e9:.3f} nA |",
        f"| transient points | {state['points']:,} |",
        f"| wall time of the transient | {state['seconds']:.0f} s |",
        "",
        "| LP error at READY | cycles |",
        "|---|---|",
    ]
    for low, high in zip(bins[:-1], bins[1:]):
        count = int(np.sum((errors >= low) & (errors < high)))
        span = f"{low:g} % or more" if math.isinf(high) else f"{low:g} to {high:g} %"
        lines.append(f"| {span} | {count:,} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def duty(args, command):
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    text, timing = duty_deck(args.cycles)
    fit = fit_corner("typ", work)

    folder = work / "duty"
    prepare(folder, fit.spiceinit, [fit.run / "zapkhn.osdi", fit.run / "header.spice", fit.run / "cells.spice"])
    free = fit.card.replace(".model zapkhn_fit ", ".model zapkhn_free ", 1)[:-1] + " sequenced=0)"
    (folder / "model_params.sp").write_text(fit.card + "\n" + free + "\n")
    (folder / "run.sp").write_text(with_includes(text, ["header.spice", "cells.spice", "model_params.sp"]))
    seconds = ngspice(folder)

    time, found = wrdata.read(folder / "model_duty.txt", "time", ["en", "lp", "iavdd"])
    rises, errors = duty_errors(time, found["en"], found["lp"])
    if rises.size != timing["cycles"]:
        raise SweepError(f"EN rose {rises.size} times, not {timing['cycles']}")
    span = timing["cycles"] * timing["period"]
    summary = error_summary(errors)
    last = rises[-1]
    on = (time > last + timing["width"] / 2) & (time < last + timing["width"] - FINAL_SPAN)
    off = (time > last - timing["period"] / 2) & (time < last - FINAL_SPAN)
    if on.sum() < 2 or off.sum() < 2:
        raise SweepError("too few points to read the settled on and off currents")
    state = {"summary": summary, "timing": timing, "errors": errors, "seconds": seconds, "points": len(time),
             "work": os.path.relpath(work, ROOT),
             "mean_current": mean_current(time, found["iavdd"], span),
             "on_current": time_mean(time[on], found["iavdd"][on]),
             "off_current": time_mean(time[off], found["iavdd"][off])}
    write_duty_record(args.record, command, state)
    print(f"sweep duty: worst LP error {summary['worst_pct']:.4g} % in cycle {summary['worst_cycle']}, "
          f"mean {summary['mean_pct']:.4g} %, {summary['over_limit']} cycles above {ERROR_LIMIT_PCT:g} %, "
          f"mean AVDD current {state['mean_current'] * 1e6:.4g} uA")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m zapkhn.sweep", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    thd_parser = commands.add_parser("thd", help="THD sweep on the model with transistor points")
    thd_parser.add_argument("--work", default="build/sweep")
    thd_parser.add_argument("--record", default="doc/records/sweep_thd.md")
    thd_parser.add_argument("--plot", default="doc/sweep_thd.png")
    duty_parser = commands.add_parser("duty", help="EN duty cycle on the model at typ")
    duty_parser.add_argument("--work", default="build/duty")
    duty_parser.add_argument("--record", default="doc/records/duty_cycle.md")
    duty_parser.add_argument("--cycles", type=int, help="in place of the deck's count")
    args = parser.parse_args(argv)
    if getattr(args, "cycles", None) is not None and args.cycles < 1:
        parser.error("--cycles must be at least 1")
    command = " ".join(["python3 -m zapkhn.sweep"] + list(argv))

    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            print(f"sweep {args.command}: {tool} is not on PATH", file=sys.stderr)
            return 1
    try:
        return thd(args, command) if args.command == "thd" else duty(args, command)
    except (SweepError, ValueError, OSError) as error:
        print(f"sweep {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
