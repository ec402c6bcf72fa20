#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
REFERENCE = ROOT / "benches" / "reference.sp"
RTL = ROOT / "rtl" / "zapkhn_seq.sv"
MODEL = ROOT / "model" / "zapkhn.va"

CORNERS = {
    "typ": ("mos_tt", 3.3, 1.2, 27),
    "ss": ("mos_ss", 3.0, 1.08, -40),
    "ff": ("mos_ff", 3.6, 1.32, 85),
    "ss_hot": ("mos_ss", 3.0, 1.08, 85),
    "ff_cold": ("mos_ff", 3.6, 1.32, -40),
}

BENCH_SOURCES = ["zapkhn_seq_bench.sv", "zapkhn_seq_check.sv"]
RESET_SOURCES = ["zapkhn_seq_reset.sv"]


class BenchError(Exception):
    pass


def run(command, folder, log_name, env=None):
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, errors="replace")
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return log


def figure(log, name, source, kind=int):
    values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed '{name} = ' {len(values)} times")
    try:
        value = kind(values[0])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {values[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{source} printed {name} = {values[0]}")
    return value


def build(folder):
    # ngspice lowers the case of the whole .model line, so d_cosim gets the program by a
    # relative lower-case name, and each program is built here from the present sources
    compile_flags = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
    run(compile_flags + ["-s", "zapkhn_seq_bench", "-o", "zapkhn_seq_bench.vvp",
                         *[str(TB / name) for name in BENCH_SOURCES], str(RTL)], folder, "iverilog_bench.log")
    run(compile_flags + ["-s", "zapkhn_seq_reset", "-o", "zapkhn_seq_reset.vvp",
                         *[str(TB / name) for name in RESET_SOURCES], str(RTL)], folder, "iverilog_reset.log")
    run(["openvaf", str(MODEL), "-o", "zapkhn.osdi"], folder, "openvaf.log")


def write_deck(folder, corner):
    model, vdd, dvdd, temperature = CORNERS[corner]
    deck = (TB / "seqbench.sp").read_text()
    for old, new in ((".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib {model}"),
                     (".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {model}"),
                     (".include reference.sp", f".include {REFERENCE}"),
                     (".param vdd=3.3", f".param vdd={vdd}"),
                     (".param dvdd=1.2", f".param dvdd={dvdd}"),
                     ("\n.control", f"\n.temp {temperature}\n\n.control")):
        if deck.count(old) != 1:
            raise BenchError(f"tb/seqbench.sp must hold '{old.strip()}' exactly once")
        deck = deck.replace(old, new)
    (folder / "seqbench.sp").write_text(deck)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"{spiceinit} is missing")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\nset norefvalue\n")


def reset_test(folder):
    log = run(["vvp", "-n", "zapkhn_seq_reset.vvp"], folder, "reset.log")
    if "reset test error" in log:
        raise BenchError(f"the reset test did not start from unknown outputs, see {folder / 'reset.log'}")
    figure(log, "reset_samples", "the reset test")
    return figure(log, "reset_unknowns", "the reset test")


def sequencer_bench(folder):
    # signoff points SPICE_USERINIT_DIR at its own start-up file, which lacks the kit's sourcepath
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    log = run(["ngspice", "-b", "seqbench.sp"], folder, "ngspice.log", env)
    for message in ("Unable to open input file", "co-simulator", "Error", "error:", "Transient op started"):
        if message in log:
            raise BenchError(f"ngspice printed '{message}', see {folder / 'ngspice.log'}")
    if not re.search(r"condition met: stop\s+when v\(done\)", log):
        raise BenchError(f"the run ended before the checker's last case, see {folder / 'ngspice.log'}")
    lines = [line for line in log.splitlines() if re.match(r"(case [\w.]+: |  [\w.]+: |  BOOST high )", line)]
    failures = figure(log, "failures", "the sequencer bench")
    listed = figure(log, "listed_misses", "the sequencer bench")
    cases = figure(log, "cases", "the sequencer bench")
    ready_max = figure(log, "ready_max_ns", "the sequencer bench", float)
    if ready_max <= 0:
        raise BenchError(f"the sequencer bench timed no READY rise, see {folder / 'ngspice.log'}")
    if len([line for line in lines if line.startswith("case ")]) != cases:
        raise BenchError(f"the sequencer bench reported {cases} cases but printed another number, see {folder / 'ngspice.log'}")
    return lines, failures, listed, ready_max


def main():
    parser = argparse.ArgumentParser(description="zapkhn sequencer bench and reset test")
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "seqbench" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("iverilog", "vvp", "openvaf", "ngspice") if not shutil.which(tool)]
    if missing:
        print(f"seqbench: not on PATH: {', '.join(missing)}", file=sys.stderr)
        return 1

    status = 0
    try:
        build(folder)
        write_deck(folder, args.corner)
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1

    try:
        unknowns = reset_test(folder)
        print(f"reset_unknowns = {unknowns}")
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        status = 1

    try:
        lines, failures, listed, ready_max = sequencer_bench(folder)
        print("\n".join(lines))
        print(f"ready_max_ns = {ready_max:.3f}")
        print(f"listed_misses = {listed}")
        print(f"failures = {failures}")
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
