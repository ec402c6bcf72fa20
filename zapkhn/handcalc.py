"""Hand calculation of the ddcc terms and of the filter they make, printed beside the benches.

The small-signal values are those of the kit's operating point of each device at typical,
27 C and 3.3 V, read from ngspice's device listing of the schematic ddcc with U1's loads and
typed in here.

    python3 -m zapkhn.handcalc RUNS     RUNS is the spec folder of `signoff sim ... ddcc_v ddcc_i ac`
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

# operating point at typical (S, F, ohm)
GM_INPUT, GDS_INPUT = 1.81e-3, 28.9e-6
GM_MIRROR, GDS_MIRROR = 1.18e-3, 3.8e-6
GM_OUT_P, GDS_OUT_P = 0.600e-3, 4.7e-6
GM_OUT_N, GDS_OUT_N = 0.909e-3, 7.9e-6
GM_FLOAT_P, GM_FLOAT_N = 86.4e-6, 83.7e-6
R_SPLIT, R_MIRROR, R_OUT = 3.5e3, 0.88e3, 3.45e3
R_FILTER = 2.49e3

CGS_INPUT, CGG_INPUT, CGD_INPUT = 127e-15, 147e-15, 25e-15
CGS_OUT_P, CGB_OUT_P = 29.7e-15, 5.8e-15
CGS_OUT_N, CGB_OUT_N = 118.8e-15, 16.7e-15
C_COMP = 1.5e-15 * 100 + 40e-18 * 40
# drains, overlap and the floating pair on node a, and the floating pair on node c
C_NODE_A_REST = 110e-15
C_NODE_C_REST = 20e-15
C_X_DRAINS = 10e-15
C_X_WIRE = 20e-15

# filter
C1_DRAWN = 1.5e-15 * 51.3**2 + 40e-18 * 4 * 51.3
C2_DRAWN = 1.5e-15 * 72.8**2 + 40e-18 * 4 * 72.8
R_LEAD1, R_LEAD2 = 300.0, 300.0
C_CLAMP, C_WIRE_Z = 10e-15, 30e-15
F0_DESIGN = 11.25e6


def degenerated(gm, r):
    """Transconductance of a device with r in its source."""
    return gm / (1 + gm * r)


def ddcc():
    """The conveyor terms from the operating point."""
    # each device of a split-tail pair sees Rs/2 to the pair's virtual ground
    g_input = degenerated(GM_INPUT, R_SPLIT / 2)
    share_n = GM_FLOAT_P / GM_FLOAT_N
    g_out = degenerated(GM_OUT_P, R_OUT) + share_n * degenerated(GM_OUT_N, R_OUT)
    # the drain of a degenerated pair device looks into Rs and the other source
    g_node_a = (2 * GDS_INPUT / (2 + GM_INPUT * R_SPLIT) + GDS_MIRROR / (1 + GM_MIRROR * R_MIRROR))
    loop_dc = g_input / g_node_a * g_out * R_FILTER
    # a source-degenerated gate sees its gate-source capacitance divided by 1 + gm r
    c_gate_p = CGS_OUT_P / (1 + GM_OUT_P * R_OUT) + CGB_OUT_P
    c_gate_n = CGS_OUT_N / (1 + GM_OUT_N * R_OUT) + CGB_OUT_N
    c_node_a = C_COMP + 2 * c_gate_p + C_NODE_A_REST + share_n * (2 * c_gate_n + C_NODE_C_REST)
    unity = g_input * g_out * R_FILTER / c_node_a
    # Y1 and Y3 drain into node a, which swings against them by 1 / (g_out R)
    c_y_b = CGS_INPUT / (1 + GM_INPUT * R_SPLIT / 2) + (CGG_INPUT - CGS_INPUT)
    c_y = c_y_b + CGD_INPUT * (1 + 1 / (g_out * R_FILTER))
    # X drives its own sense gate, which drains into the mirror diode, and the HP load's Y1
    c_x = c_y_b + c_y + C_X_DRAINS + C_X_WIRE
    r_copy_p = (1 + GM_OUT_P * R_OUT) / GDS_OUT_P
    r_copy_n = (1 + GM_OUT_N * R_OUT) / GDS_OUT_N
    r_z = r_copy_p * r_copy_n / (r_copy_p + r_copy_n)
    return {
        "beta": loop_dc / (1 + loop_dc),
        "beta_f3db_mhz": unity / (2 * math.pi) / 1e6,
        "alpha": 1.0,
        "c_x_ff": c_x * 1e15,
        "c_y_ff": c_y * 1e15,
        "r_x_ohm": 1 / (g_out * g_input / g_node_a),
        "r_z_kohm": r_z / 1e3,
        "c_z_ff": 2 * C_X_DRAINS * 1e15,
    }


def filter_response(freq, terms):
    """LP, BP and HP over IN from the full D(s), with alpha(s) carrying C_X and a first-order beta lag."""
    s = 2j * math.pi * np.asarray(freq)
    beta = terms["beta"] / (1 + s / (2 * math.pi * terms["beta_f3db_mhz"] * 1e6))
    c_y, c_x, g_z = terms["c_y_ff"] * 1e-15, terms["c_x_ff"] * 1e-15, 1e-3 / terms["r_z_kohm"]
    c1 = C1_DRAWN + 3 * c_y + terms["c_z_ff"] * 1e-15 + C_CLAMP + C_WIRE_Z
    c2 = C2_DRAWN + 2 * c_y + terms["c_z_ff"] * 1e-15 + C_CLAMP + C_WIRE_Z
    # U2's X has no outer gate, so one Y gate less
    c_x2 = c_x - c_y
    copy1 = terms["alpha"] * (1 / R_FILTER + s * c_x)
    copy2 = terms["alpha"] * (1 / R_FILTER + s * c_x2)
    # the series leads sit between each Z node and its drawn capacitor
    z1 = 1 / (R_LEAD1 + 1 / (s * C1_DRAWN)) + s * (c1 - C1_DRAWN) + g_z
    z2 = 1 / (R_LEAD2 + 1 / (s * C2_DRAWN)) + s * (c2 - C2_DRAWN) + g_z
    # HP = beta (IN - BP + LP), BP z1 = copy1 HP, LP z2 = -copy2 beta BP
    bp_per_hp = copy1 / z1
    lp_per_hp = -copy2 * beta * bp_per_hp / z2
    hp = beta / (1 + beta * (bp_per_hp - lp_per_hp))
    return hp * lp_per_hp, hp * bp_per_hp, hp


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def measured(folder):
    found = {}
    for log in sorted(Path(folder).glob("*/*/*.log")):
        found |= figures(log.read_text(errors="replace"))
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    terms = ddcc()
    freq = np.logspace(5, 8.3, 2000)
    lp, bp, hp = filter_response(freq, terms)
    f0, q, _, _ = measure.bandpass(freq, bp)
    hand = terms | {"bp_f0_mhz": f0 / 1e6, "bp_q": q, "lp_f3db_mhz": measure.lowpass_f3db(freq, lp) / 1e6}
    bench = measured(argv[1])
    if not bench:
        sys.exit(f"handcalc: no bench figures under {argv[1]}")
    names = {"beta": "beta1_dc", "beta_f3db_mhz": "beta_f3db_mhz", "alpha": "alpha_dc", "c_x_ff": "cx_ff", "c_y_ff": "cy_ff",
             "r_x_ohm": "rx_ohm", "r_z_kohm": "rz_kohm", "c_z_ff": "cz_ff", "bp_f0_mhz": "bp_f0_mhz", "bp_q": "bp_q",
             "lp_f3db_mhz": "lp_f3db_mhz"}
    print(f"{'term':16} {'hand':>10} {'bench':>10} {'bench/hand':>11}")
    missing = []
    for key, value in hand.items():
        found = bench.get(names[key])
        if found is None:
            missing.append(names[key])
            print(f"{key:16} {value:10.4g} {'none':>10}")
        else:
            print(f"{key:16} {value:10.4g} {found:10.4g} {found / value:11.3f}")
    if missing:
        sys.exit(f"handcalc: the benches printed no {', '.join(missing)}")


if __name__ == "__main__":
    main(sys.argv)
