#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
DESIGN = "zapkhn_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, work, log, environment):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        fail(f"{command[0]} not found")
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def route_violations(logs, reports):
    log = logs / "5_2_route.log"
    if not log.exists():
        fail(f"{log} is missing")
    text = log.read_text(errors="replace")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        fail(f"{log} has no completed detailed route")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        fail(f"{log} gives no violation count")

    # the router rewrites its report on each run, so it must agree with the last count
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        fail(f"{report} is missing")
    listed = len(re.findall(r"^violation type:", report.read_text(errors="replace"), re.M))
    if listed != int(counts[-1]):
        fail(f"{report} lists {listed} violations, the log counts {counts[-1]}")
    return listed


def judge(corner, library, work, results, environment):
    log = work / f"judge_{corner}.log"
    environment = dict(environment, JUDGE_LIB=str(library), JUDGE_SDC=str(FLOW / f"{DESIGN}.sdc"),
                       JUDGE_ODB=str(results / "6_final.odb"), JUDGE_SPEF=str(results / "6_final.spef"),
                       JUDGE_REPORT=str(work / f"judge_{corner}.rpt"))
    text = run(["openroad", "-no_init", "-threads", "2", "-exit", str(FLOW / "judge.tcl")],
               work, log, environment)

    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if not found or found.group(1) != "0":
            fail(f"{log}: the SPEF leaves {found.group(1) if found else 'an unknown number of'} {kind} drivers")
    if "judge recovery_removal_enabled 1" not in text:
        fail(f"{log}: recovery and removal checks are off")
    checks = {role: (int(count), float(slack)) for role, count, slack
              in re.findall(r"^judge check \{([^}]+)\} (\d+) (\S+)$", text, re.M)}
    for role in ("setup", "hold", "recovery", "removal"):
        if role not in checks:
            fail(f"{log} has no {role} check")
    antennas = re.search(r"^judge antenna_nets (\d+)$", text, re.M)
    if not antennas:
        fail(f"{log} gives no antenna count")

    area = re.search(r"^Design area (\S+) um\^2", text, re.M)
    die = re.search(r"^judge die_um (\S+) (\S+)$", text, re.M)
    if not (area and die):
        fail(f"{log} gives no design or die area")
    areas = {"cell_area_um2": float(area.group(1)), "die_width_um": float(die.group(1)),
             "die_height_um": float(die.group(2))}

    for role, (count, slack) in sorted(checks.items()):
        print(f"{corner} {role}: {count} endpoints, worst slack {slack:.3f} ns", file=sys.stderr)
    return min(slack for count, slack in checks.values()), int(antennas.group(1)), areas


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = FLOW.parent / "build" / "flow"

    # a fresh run, since the stock makefile does not track config.mk
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # KLayout and Qt keep their settings in HOME, so the tools get one of their own
    home = work / "home"
    home.mkdir(mode=0o700)
    environment = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(home))

    # make runs in the work folder, because the tools leave files in their current directory
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", "finish"],
        work, work / "make.log", environment)

    branch = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / branch
    violations = route_violations(work / "logs" / branch, work / "reports" / branch)

    # the flow's own extraction, one nominal model in the kit's rules, serves both corners
    slack = {}
    antennas = []
    for corner, library in CORNERS.items():
        slack[corner], count, areas = judge(corner, Path(flow_home) / "platforms" / PLATFORM / "lib" / library,
                                     work, results, environment)
        antennas.append(count)

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations + max(antennas)}")
    for name, value in areas.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
