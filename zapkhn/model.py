"""Model benches: fit the Verilog-A model to the DDCC at one corner, then compare it with the transistors.

cutoff fits the small-signal terms and compares the LP cutoff with the core's. wake fits the
large-signal shape as well and repeats the wake bench on the model. Each runs in the sign-off's
folder for the corner, with its header and cell netlist, and prints name = value lines.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zapkhn import fit, measure, wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# the HP load gate and the wire that the ddcc bench puts on X, counted in the fitted C_X
BENCH_WIRE_F = 20e-15
VMID = 1.65

PASSIVE = re.compile(r"^\s*x\S+\s.*\b(rppd|cap_cmim)\b", re.IGNORECASE)
CLAMP = re.compile(r"^\s*x\S+\s.*\bHOLD[HL]\b.*\bsg13_hv_[np]mos\b", re.IGNORECASE)

# nets of the core that each conveyor pin lands on; its other nets are its own
CONVEYOR_PINS = [
    {"Y1": "IN", "Y2": "BPZ", "Y3": "LPZ", "X": "HP", "XS": "HP", "Z": "BPZ"},
    {"Y1": "VMID", "Y2": "BPZ", "Y3": "VMID", "X": "X2", "XS": "X2", "Z": "LPZ"},
]
SHARED_NETS = {"AVDD", "VSS", "VBN", "VBP", "VBNC", "VBPC", "ENH", "ENL"}
WIRED_NETS = ("BP", "LP", "BPZ", "LPZ", "HP", "X2")

# ngspice's note when gmin and source stepping have failed and a transient makes up the operating point
FALLBACK = "Transient op started"


class BenchError(RuntimeError):
    pass


def spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    text = source.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def deck(folder, name, body, header, netlist):
    lines = [bench_include(line) for line in body.splitlines()]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    (folder / f"{name}.sp").write_text(text)


def bench_include(line):
    """A bench's own .include names a file beside it in benches/, while the deck runs in the run folder."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
        return f".include {BENCHES / words[1]}"
    return line


def ngspice(folder, name):
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|fatal", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    if FALLBACK in log:
        raise BenchError(f"the operating point of {name}.sp came from ngspice's transient fallback, "
                         f"see {folder / (name + '.log')}")
    return log


def passives_body(core_text):
    """The model_passives deck with the core's rppd and cap_cmim, nets prefixed p_ and VSS at ground."""
    devices = []
    for line in core_text.splitlines():
        if not PASSIVE.match(line):
            continue
        fields = line.split()
        kind = next(index for index, field in enumerate(fields) if field.lower() in ("rppd", "cap_cmim"))
        nets = ["0" if net.upper() == "VSS" else f"p_{net.lower()}" for net in fields[1:kind]]
        devices.append(" ".join([fields[0]] + nets + fields[kind:]))
    if len(devices) < 4:
        raise BenchError("spice/core.sp: fewer than four rppd and cap_cmim devices found")
    clamps = []
    for line in core_text.splitlines():
        if not CLAMP.match(line):
            continue
        fields = line.split()
        nets = ["0" if net.upper() == "VSS" else f"h_{net.lower()}" for net in fields[1:5]]
        clamps.append(" ".join([fields[0]] + nets + fields[5:]))
    if len(clamps) != 4:
        raise BenchError(f"spice/core.sp: {len(clamps)} HOLD clamp devices found, not four")
    body = (BENCHES / "model_passives.sp").read_text().splitlines()
    anchor = body.index("vp_hp p_hp 0 dc 1.70")
    return "\n".join(body[:anchor] + devices + clamps + [""] + body[anchor:])


def subckt(text, name):
    lines = []
    for line in text.splitlines():
        if lines or line.lower().startswith(f".subckt {name} "):
            lines.append(line)
            if line.lower().startswith(".ends"):
                return lines
    raise BenchError(f"the cell netlist holds no whole subcircuit {name}")


def capacitors(lines):
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC":
            try:
                yield fields[1].upper(), fields[2].upper(), float(fields[3])
            except (IndexError, ValueError):
                raise BenchError(f"unreadable capacitor line: {line}") from None


def wiring(netlist_text):
    """Extracted capacitance of the core's BP, LP, their integrator nodes, HP and X2 beyond what the conveyor cell carries itself.

    A capacitor between two nets counts on both, as if the other net were quiet.
    """
    total = {net: 0.0 for net in WIRED_NETS}
    for a, b, value in capacitors(subckt(netlist_text, "core")):
        for net in (a, b):
            if net in total and a != b:
                total[net] += value
    cell = list(capacitors(subckt(netlist_text, "ddcc")))
    for number, pins in enumerate(CONVEYOR_PINS):
        def net(pin):
            return pins.get(pin, pin if pin in SHARED_NETS else f"U{number}:{pin}")
        for a, b, value in cell:
            a, b = net(a), net(b)
            for side in (a, b):
                if side in total and a != b:
                    total[side] -= value
    for name, value in total.items():
        if value <= 0:
            raise BenchError(f"the core netlist gives {name} {value:.3g} F of wiring, it is not extracted")
    return total


def passives(folder):
    log = ngspice(folder, "model_passives")
    values = {}
    for name in ("r1", "r2"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"model_passives: {name} printed {len(found)} times")
        values[name] = float(found[0])
    freq, found = wrdata.read(folder / "model_passives.txt", "frequency", ["z1", "z2", "yh1", "yh2"],
                              complex_values=True)
    omega = 2 * math.pi * freq[0]
    for index in (1, 2):
        impedance = found[f"z{index}"][0]
        values[f"rc{index}"] = impedance.real
        values[f"c{index}"] = -1 / (omega * impedance.imag)
    values["chold_bp"] = found["yh1"][0].imag / omega
    values["chold_lp"] = found["yh2"][0].imag / omega
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"model_passives: {name} = {value}")
    return values


def conveyor(folder):
    ngspice(folder, "model_ddcc")
    freq, y1 = wrdata.read(folder / "model_y1.txt", "frequency", ["beta", "alpha", "iy", "r1"], complex_values=True)
    _, y2 = wrdata.read(folder / "model_y2.txt", "frequency", ["beta", "iy"], complex_values=True)
    _, y3 = wrdata.read(folder / "model_y3.txt", "frequency", ["beta", "iy"], complex_values=True)
    _, x = wrdata.read(folder / "model_x.txt", "frequency", ["zx"], complex_values=True)
    _, z = wrdata.read(folder / "model_z.txt", "frequency", ["yz"], complex_values=True)
    r1 = float(y1["r1"][0].real)

    terms = {}
    terms["alpha0"], c_all = fit.alpha_terms(freq, y1["alpha"], r1)
    terms["rx"], terms["lx"] = fit.output_impedance(freq, x["zx"], c_all)
    for index, (response, sign) in enumerate([(y1, 1), (y2, -1), (y3, 1)], start=1):
        beta0, tau = fit.beta_terms(freq, response["beta"], r1, c_all, terms["rx"], terms["lx"], sign)
        terms[f"beta{index}"] = beta0
        terms[f"tbeta{index}"] = tau
        terms[f"cy{index}"] = fit.capacitance(freq, response["iy"])
    terms["rz"] = fit.resistance(freq, z["yz"])
    terms["cz"] = fit.capacitance(freq, z["yz"])
    # the bench's HP load is the Y1 gate of a second section, which the model draws itself
    terms["cx"] = c_all - terms["cy1"] - BENCH_WIRE_F
    if terms["cx"] < 0:
        raise BenchError(f"model_ddcc: C_X {c_all:.3g} F is smaller than its load gate and wire")
    return terms, c_all


def large_signal(folder, terms):
    """Shape of each input from Y1 alone, and the input pairs' common-mode terms from Y1 with Y3 in antiphase."""
    level, alone = wrdata.read(folder / "model_dc_y1.txt", "v-sweep", ["x"])
    vshape, even, gain = fit.dc_shape(level - VMID, alone["x"])
    level, antiphase = wrdata.read(folder / "model_antiphase.txt", "v-sweep", ["x"])
    kcm, kcm3 = fit.common_mode_terms(level - VMID, antiphase["x"], gain, terms["beta1"], terms["beta3"],
                                      vshape, even)
    return {"vshape": vshape, "even": even, "kcm": kcm, "kcm3": kcm3}


def lp_cutoff(folder, name):
    ngspice(folder, name)
    freq, v = wrdata.read(folder / f"{name}.txt", "frequency", ["lp"], complex_values=True)
    return measure.lowpass_f3db(freq, v["lp"])


def model_line(terms):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(terms.items()))
    return f".model zapkhn_fit zapkhn_va ({values})"


def fitted(folder, header, netlist, shape):
    """Fit the model at the corner, with its large-signal shape if shape is set, and write its card."""
    for tool in ("ngspice", "openvaf"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    spiceinit(folder)

    # the model is compiled here, so a changed source is always the one simulated
    result = subprocess.run(["openvaf", str(ROOT / "model" / "zapkhn.va"), "-o", str(folder / "zapkhn.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("openvaf failed:\n" + result.stdout + result.stderr)

    deck(folder, "model_passives", passives_body((ROOT / "spice" / "core.sp").read_text()), header, netlist)
    deck(folder, "model_ddcc", (BENCHES / "model_ddcc.sp").read_text(), header, netlist)
    network = passives(folder)
    terms, c_all = conveyor(folder)
    if shape:
        deck(folder, "model_dc", (BENCHES / "model_dc.sp").read_text(), header, netlist)
        ngspice(folder, "model_dc")
        terms.update(large_signal(folder, terms))
    wires = wiring(Path(netlist).read_text())
    terms.update({name: network[name] for name in ("r1", "r2", "rc1", "rc2", "c1", "c2")})
    terms["cwbp"] = wires["BP"] + network["chold_bp"]
    terms["cwlp"] = wires["LP"] + network["chold_lp"]
    terms["cwbpz"] = wires["BPZ"]
    terms["cwlpz"] = wires["LPZ"]
    terms["cwhp"] = wires["HP"]
    terms["cwx2"] = wires["X2"]
    (folder / "model_params.sp").write_text(model_line(terms) + "\n")
    return terms, c_all


def with_card(name, terms):
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    lines.insert(1, "\n" + model_line(terms))
    return "\n".join(lines)


def cutoff(folder, header, netlist):
    # an AC run does not read the large-signal shape, so the fit leaves it out
    terms, c_all = fitted(folder, header, netlist, shape=False)
    deck(folder, "model_core", (BENCHES / "model_core.sp").read_text(), header, netlist)
    deck(folder, "model_filter", with_card("model_filter", terms), header, netlist)
    transistors = lp_cutoff(folder, "model_core")
    model_f3db = lp_cutoff(folder, "model_filter")

    figures = {"lp_f3db_error_pct": f"{100 * (model_f3db / transistors - 1):.4g}",
               "lp_f3db_model_mhz": f"{model_f3db / 1e6:.5g}",
               "lp_f3db_core_mhz": f"{transistors / 1e6:.5g}",
               "cx_all_ff": f"{c_all * 1e15:.4g}"}
    for name in ("cwbp", "cwlp", "cwbpz", "cwlpz", "cwhp", "cwx2"):
        figures[f"{name}_ff"] = f"{terms[name] * 1e15:.4g}"
    for name in ("beta1", "beta2", "beta3", "alpha0"):
        figures[name] = f"{terms[name]:.5g}"
    for index in (1, 2, 3):
        figures[f"tbeta{index}_ps"] = f"{terms[f'tbeta{index}'] * 1e12:.4g}"
    figures["rx_ohm"] = f"{terms['rx']:.4g}"
    figures["lx_uh"] = f"{terms['lx'] * 1e6:.4g}"
    return figures


def wake(folder, header, netlist):
    """The wake bench on the model, sequencer in d_cosim, with the whole fit at the corner."""
    terms, _ = fitted(folder, header, netlist, shape=True)
    program = ROOT / "build" / "rtl" / "zapkhn_seq.vvp"
    if not program.is_file():
        raise BenchError(f"{program} is missing, run make first")
    link = folder / "zapkhn_seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(program)
    deck(folder, "model_wake", with_card("model_wake", terms), header, netlist)
    log = ngspice(folder, "model_wake")
    if "Unable to open input file" in log or "co-simulator" in log:
        raise BenchError("d_cosim did not start the sequencer, see model_wake.log")
    time, v = wrdata.read(folder / "model_wake.txt", "time", ["en", "ready", "lp"])

    figures = {name: f"{value:.4g}" for name, value in measure.wake_pair(time, v["en"], v["ready"], v["lp"]).items()}
    figures["vshape"] = f"{terms['vshape']:.4g}"
    for name in ("even", "kcm", "kcm3"):
        figures[name] = f"{terms[name]:.4g}"
    return figures


RUNS = {"cutoff": cutoff, "wake": wake}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(RUNS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (args.folder and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        figures = RUNS[args.bench](Path(args.folder), header, netlist)
    except (BenchError, ValueError, OSError) as error:
        print(f"model {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
