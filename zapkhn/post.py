"""Print the figures of a bench run as name = number lines."""

import argparse
import math
import os
import re
import sys

from zapkhn import measure, wrdata
from zapkhn.model import FALLBACK


def ac(folder, args):
    freq, v = wrdata.read(os.path.join(folder, "ac.txt"), "frequency", ["lp", "bp", "hp"], complex_values=True)
    f0, q, _, _ = measure.bandpass(freq, v["bp"])
    error, output, where = measure.response_error_db(freq, v, f0, q)
    print(f"post ac: largest response error in {output} at {where / 1e6:.4g} MHz", file=sys.stderr)
    return {
        "lp_f3db_mhz": measure.lowpass_f3db(freq, v["lp"]) / 1e6,
        "bp_f0_mhz": f0 / 1e6,
        "bp_q": q,
        "lp_gain_100k_db": measure.gain_db(freq, v["lp"], 1e5),
        "response_error_db": error,
    }


def loop(folder, args):
    freq, v = wrdata.read(os.path.join(folder, "loop.txt"), "frequency", ["t1", "t2"], complex_values=True)
    pm1, unity1 = measure.phase_margin(freq, v["t1"])
    pm2, unity2 = measure.phase_margin(freq, v["t2"])
    return {
        "phase_margin_deg": min(pm1, pm2),
        "pm1_deg": pm1,
        "pm2_deg": pm2,
        "unity1_mhz": unity1 / 1e6,
        "unity2_mhz": unity2 / 1e6,
    }


BIAS_LINES = ["vbn", "vbp", "vbnc", "vbpc"]


def operating_point(folder):
    """Fail unless the run's ngspice log shows an operating point that the transient fallback did not make."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as file:
            log = file.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    if not re.search(r"^Circuit: ", log, re.MULTILINE):
        raise ValueError(f"{path}: no circuit line, so it is not the log of an ngspice run")
    if FALLBACK in log:
        raise ValueError(f"{path}: the operating point came from ngspice's transient fallback ('{FALLBACK}')")


def wake(folder, args):
    operating_point(folder)
    names = ["en", "boost", "hold", "ready", "lp"] + BIAS_LINES
    time, v = wrdata.read(os.path.join(folder, "wake.txt"), "time", names)
    figures = measure.wake_pair(time, v["en"], v["ready"], v["lp"])
    bias = [measure.bias_settle(time[span], v["boost"][span], v["hold"][span],
                                {name: v[name][span] for name in BIAS_LINES})
            for span in measure.wake_spans(time, v["en"])]
    figures.update(measure.worst(bias))
    return figures


def mc(folder, args):
    time, v = wrdata.read(os.path.join(folder, "mc.txt"), "time", ["lp"])
    return {"lp_offset_mv": measure.offset_mv(time, v["lp"])}


def thd(folder, args):
    time, v = wrdata.read(os.path.join(folder, "thd.txt"), "time", ["lp", "bp", "hp"])
    figures = {}
    for name in ("lp", "bp", "hp"):
        amplitudes = measure.harmonic_amplitudes(time, v[name], args.freq)
        if name == "lp":
            figures["lp_thd_dbc"] = measure.thd_dbc(amplitudes)
        figures[f"{name}_vpp"] = 2 * amplitudes[0]
    return figures


BENCHES = {"ac": ac, "loop": loop, "wake": wake, "mc": mc, "thd": thd}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zapkhn.post", description=__doc__)
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("folder", help="run folder that holds BENCH.txt")
    parser.add_argument("--freq", type=float, help="fundamental in Hz, thd only")
    args = parser.parse_args(argv)
    if (args.freq is not None) != (args.bench == "thd"):
        parser.error("thd needs --freq, and no other bench takes it")

    try:
        figures = BENCHES[args.bench](args.folder, args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except ValueError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
