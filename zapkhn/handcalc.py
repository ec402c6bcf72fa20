"""Hand calculation of the ddcc terms and of the filter they make, printed beside the benches.

The small-signal values are those of the kit's operating point of each device at typical,
27 C and 3.3 V, read from ngspice's device listing of the ddcc_v bench and typed in here.

    python3 -m zapkhn.handcalc RUNS     RUNS is the spec folder of `signoff sim ... ddcc_v ddcc_i ac`
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

# operating point at typical (S, F, ohm)
GM_INPUT = 0.689e-3
GDS_NODE_A = (4.46 + 4.43 + 1.74 + 0.63 + 16.4 + 2.98) * 1e-6
GM_OUT_P, GM_OUT_N = 0.166e-3, 0.192e-3
GM_FLOAT_P, GM_FLOAT_N = 0.602e-3, 0.91e-3
R_FILTER = 2.49e3

CGS_INPUT, CGG_INPUT = 159e-15, 181e-15
C_NODE_C = (56.1 + 56.2 + 54.8 + 14.3 + 11.2 + 15) * 1e-15
C_NODE_A = (38.1 + 38.3 + 438 + 119 + 7.7 + 16.5 + 12 + 15) * 1e-15
C_X_DRAINS = (1.53 + 1.27) * 1e-15
C_X_WIRE = 20e-15

GM_CASCODE_P, GDS_CASCODE_P, GDS_COPY_P = 0.23e-3, 3.4e-6, 0.503e-6
GM_CASCODE_N, GDS_CASCODE_N, GDS_COPY_N = 0.397e-3, 10.7e-6, 1.27e-6
C_Z = (1.53 + 1.27 + 10) * 1e-15

# filter
C1_DRAWN, C2_DRAWN = 2.97e-12, 8.96e-12
R_LEAD1, R_LEAD2 = 190.1, 215.9
C_CLAMP, C_WIRE_Z = 10e-15, 30e-15
F0_DESIGN = 11.25e6


def ddcc():
    """The conveyor terms from the operating point."""
    share_n = GM_FLOAT_P / GM_FLOAT_N
    g_out = GM_OUT_P + share_n * GM_OUT_N
    r_node_a = 1 / GDS_NODE_A
    loop_dc = GM_INPUT * r_node_a * g_out * R_FILTER
    c_node_a = C_NODE_A + share_n * C_NODE_C
    unity = GM_INPUT * g_out * R_FILTER / c_node_a
    # the source of a pair follows half of its gate
    c_y = CGS_INPUT / 2 + (CGG_INPUT - CGS_INPUT)
    c_x = 2 * c_y + C_X_DRAINS + C_X_WIRE
    r_z = 1 / (GDS_CASCODE_P * GDS_COPY_P / GM_CASCODE_P + GDS_CASCODE_N * GDS_COPY_N / GM_CASCODE_N)
    return {
        "beta": loop_dc / (1 + loop_dc),
        "beta_f3db_mhz": unity / (2 * math.pi) / 1e6,
        "alpha": 1.0,
        "c_x_ff": c_x * 1e15,
        "c_y_ff": c_y * 1e15,
        "r_x_ohm": 1 / (g_out * GM_INPUT * r_node_a),
        "r_z_kohm": r_z / 1e3,
        "c_z_ff": C_Z * 1e15,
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
