# zapkhn

zapkhn is a power-gated voltage-mode KHN biquad hard macro for the baseband of a duty-cycled receiver,
on IHP SG13G2 with 3.3 V sg13_hv devices. Two plus-type differential difference current conveyors
(DDCC), two grounded rppd resistors and two grounded cap_cmim capacitors give low-pass, band-pass and
high-pass outputs at once, at 11.25 MHz and Q 0.707. The input is a MOS gate, so sections cascade
directly. A 1.2 V SystemVerilog sequencer wakes the filter from EN into a ready state.

```
            +--------------+                    +--------------+
  IN ------>| Y1           |         VMID ----->| Y1           |
  BP ------>| Y2   U1    X |--+-- HP    BP ---->| Y2   U2    X |--+
  LP ------>| Y3         Z |--|---+   VMID ---->| Y3         Z |--|---+
            +--------------+  R1  |             +--------------+  R2  |
                              |   BP, C1 to VSS                   |   LP, C2 to VSS
                             VMID                                VMID

  bias (IBIAS, wake boost), HOLD clamps from BP and LP to VMID, all on AVDD
  CLK, RST_N, EN --> zapkhn_seq (DVDD) --> ENABLE, BOOST, HOLD --> level shifters --> core
                     READY <-- zapkhn_seq <-- ENABLE_RB, HOLD_RB (readback on DVDD)
```

HP and BP are non-inverting. LP is inverting, with a DC gain of -1, so a cascade of two sections
restores the sign.

## Results

Whole sign-off run of `signoff/zapkhn.toml` in `make test`, in CI on a clean clone of commit 483efd5, at typ (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C),
ss (3.0 V, 1.08 V, -40 C, passives wcs), ss_hot (ss transistors, 3.0 V, 1.08 V, 85 C, passives bcs),
ff (3.6 V, 1.32 V, 85 C, passives bcs) and ff_cold (ff transistors, 3.6 V, 1.32 V, -40 C, passives
wcs). The core (both DDCCs, the bias, R1, R2, C1, C2 and the clamps) and the lone ddcc of the ddcc and
loop benches are simulated from the netlists that signoff extracts from the drawn layout, with wiring
capacitance. The level shifters, the readback gates and the bench drivers come from their schematics,
so signoff labels these rows "on the schematic". Source "extracted" below means the core extracted in
that way.

| figure | limit | typ | ss | ss_hot | ff | ff_cold | source |
|---|---|---|---|---|---|---|---|
| LP -3 dB frequency (MHz) | 8.0 to 14.5 | 9.55 | 7.57 (missed) | 13.35 | 12.74 | 7.42 (missed) | extracted, ac |
| Q from the BP response | 0.60 to 0.85 | 0.680 | 0.649 | 0.793 | 0.745 | 0.636 | extracted, ac |
| BP centre frequency (MHz) | 10.7 to 11.8 at typ | 11.28 | | | | | extracted, ac |
| LP gain at 100 kHz (dB) | 0 +- 0.5 | -0.002 | -0.003 | -0.002 | -0.002 | -0.002 | extracted, ac |
| response error (dB) | at most 1 | 1.53 (missed) | 0.98 | 3.12 (missed) | 2.54 (missed) | 0.66 | extracted, ac |
| X-follower phase margin (deg) | at least 45 | 52.2 | 45.8 | 63.7 | 59.0 | 40.4 (missed) | extracted ddcc, loop |
| EN to READY (ns) | at most 500 | 479.3 | 479.4 | 479.4 | 479.3 | 479.3 | extracted, wake |
| EN to LP within 1 % (ns) | at most 500 | 344.1 | 359.1 | 336.2 | 327.9 | 365.3 | extracted, wake |
| LP error when READY rises (%) | at most 1 | 0.033 | 0.068 | 0.071 | 0.014 | 0.040 | extracted, wake |
| AVDD current, EN low | at most 1 uA at ff | | | | 3.8 nA | | extracted, pd |
| AVDD current, ready | at most 2.4 mA at typ | 1.097 mA | | | | | extracted, iq |
| LP offset, mean +- 3 sigma, worst side | at most 20 mV at typ | 14.3 mV, 30 samples | | | | | extracted, mc |
| LP noise, 1 kHz to 20 MHz (stretch) | at most 300 uV | 89.8 uV | | | | | extracted, .noise |
| LP THD, 1 MHz, 400 mVpp (stretch) | at most -40 dBc | -39.0 (missed) | | | | | extracted, thd |
| model LP cutoff against the core (%) | +-3 | +0.01 | +0.87 | -1.12 | -1.58 | +0.62 | model, model bench |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | | | model, seqbench |
| sequencer slack, slow and fast Liberty (ns) | at least 0 | 0.448, 0.158 | | | | | extracted, routed sequencer, flow |
| sequencer route and antenna violations | 0 | 0 | | | | | extracted, routed sequencer, flow |

The verdict of that run is SIGNOFF OPEN: the misses above stand in signoff/pending with their
reasons, and CI prints that list. The core's own configuration, signoff/zapkhn_core.toml, adds DRC,
LVS and extraction of the drawn cells and the LP cutoff on the extracted core (see Layout).

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine. It runs the
project's benches over the corners and the mismatch samples and holds each figure to the locked
limits in signoff/zapkhn.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, KLayout, Magic, netgen, Yosys and
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, `signoff`, Python 3 and the ihp-sg13g2 kit under
PDK_ROOT. PYTHON_EXE must name a Python with KLayout's klayout module. Python packages (NumPy, pytest)
go into build/venv, which `make` creates, and `make plots` adds matplotlib.

    make sim CORNER=typ     # AC, noise and THD benches at one corner (VDD= and TEMP= move it)
    make test               # build, pytest, the rule script on the drawn cells, then signoff run on every configuration in signoff/

`signoff sim` ends with status 1 when a row that it runs is missed, so `make sim` stops with an error
while such a row is open. `make wake CORNER=ff TEMP=85` runs the wake bench, `make mc SEED=1` a 30-sample mismatch draw,
`make handcalc` the hand calculation beside the ddcc_v, ddcc_i and ac benches, and `make plots` the
datasheet plots from the last whole run.

| target | runs |
|---|---|
| `make rules` | layout/rules.py on the drawn ddcc and core (LU.b and the wide-line spacing) |
| `make model-check CORNER=typ` | the model and model_wake benches at one corner: each fits model/zapkhn.va to the extracted ddcc, the first compares its LP cutoff with the extracted core and the second repeats the wake bench on it |
| `make seqbench` | the sequencer's self-checking bench against the model (Icarus in d_cosim) and its reset test |
| `make flow` | the sequencer through the stock OpenROAD flow at 50 MHz, slow and fast corners, 5 % derate |
| `make sweep-thd` | the THD sweep on the model at typ and its worst corner, with transistor points, into doc/records/sweep_thd.md |
| `make duty-cycle` | 1,000 on/off cycles on the model, into doc/records/duty_cycle.md |

doc/datasheet.md describes the macro, doc/design_review.rst keeps the plan review and
doc/design_notes.md the design failures met.

## Layout

`make layout` draws ddcc and the core into build/layout/ with KLayout and the kit's PCells, and their
pictures into doc/. layout/core.py takes every device and size from spice/ddcc.sp, spice/bias.sp and
spice/core.sp, so make draws both cells again whenever the script or a netlist in spice/ is newer than
the GDS. Every target that simulates a drawn cell (sim, wake, mc, handcalc, model-check, sweep-thd,
duty-cycle, signoff, drc, lvs and pex) draws the layout first when it is missing or out of date, at
most once in a make run. `make drc`, `make lvs` and `make pex` judge the GDS through signoff/zapkhn_core.toml,
where bias has no layout of its own. The kit's deck only passes or fails LU.b and the wide-line spacing rules,
so `make rules` measures them with layout/rules.py on build/layout/ddcc.gds and build/layout/core.gds.
`make test` and `make drc` run it, and it fails on a violation and on a missing or unreadable file.

The figures below come from the layout drawn from the netlists of commit 6c68086, the follower with
rppd-degenerated pairs and X stage.

| figure | value | source |
|---|---|---|
| ddcc size | 161.5 x 172.1 um, 27,792 um2 | extracted layout, `signoff run signoff/zapkhn_core.toml --only lvs` |
| core size | 611.6 x 189.8 um, 116,080 um2 | extracted layout, `signoff run signoff/zapkhn_core.toml --only lvs` |
| wiring capacitance of ddcc, all nets | 1,147 fF | extracted layout, `signoff run signoff/zapkhn_core.toml --only pex` |
| wiring capacitance on node a and on X | 104 fF and 37 fF | extracted layout, the same pex run (build/signoff/zapkhn_core/netlists/ddcc.spice) |
| farthest N+ outside a well from a substrate tie | 13.5 um in ddcc, 14.1 um in the core (LU.b: at most 20) | drawn layout, `make rules` |
| smallest space beside a wide line | 0.6 um in ddcc and in the core, no violation | drawn layout, `make rules` |

Each DDCC is drawn in two columns of rows on either side of a channel of vertical Metal3 spines, with
its pins at the foot of their spines. X and XS are separate pins, joined by the core's bus, so the
loop bench can open the follower loop in the extracted ddcc. Its four input devices form a
common-centroid cross-coupled quad in two rows between dummies, and the degeneration rppd of both
pairs (xrs1, xrs2) lie side by side between dummies. Each split-tail pair is interdigitated finger by
finger over two rows, and their source rppd are interleaved in one row between dummies. The mirror
devices xm7 and xm8 are interdigitated, with xr7 and xr8 interleaved. Each X output device is
interdigitated with its Z copy (xm13 with xm15, xm14 with xm17), and each output device's rppd is
interleaved with its copy's. The X output devices sit at the foot of the left column and just above
their rppd in the right one, near the X pin, and the compensation cap_cmim (xcc) stands directly above
xm13 and xm15, whose gates are node a, next to the class-AB rows that also carry node a. The floating
class-AB PMOS xm11 of each DDCC and the replica xm15 of the bias have their body at their source, so
each stands in a row of its own whose NWell is tapped on that net (node a, n14), at least 3.7 um from
any other NWell (NW.b1 asks 1.8 um).

An rppd longer than 15 um is drawn as equal units in series. Every joint adds the model's two end
resistances, about 70 ohm um / w, the same as 0.27 um more body at any width, which the extracted
netlist carries. In a DC run of the kit's model at typical, outside the sign-off, this raised a
16.99 um tail rppd split in two by 1.6 % and the 83.3 um xr9 split in six by 1.6 %. A copy and the
device that it copies are split alike, so their ratio holds.

R1 and R2 are interleaved 2 um rppd units between dummies, and the series leads of C1 and C2 are
drawn beside them. C1 and C2 are equal units in one cap_cmim array, whose count and size the script
chooses so that both areas come within 0.6 % of the schematic's, inside the 1 % that LVS allows. With
the present schematic they are 7 and 14 units of 19.42 um square, 0.31 % over and 0.38 % under.

The ac bench of signoff/zapkhn_core.toml (benches/ac_core.sp) holds the core alone, with its control
pins tied to their ON levels through 1 kohm, and LP, BP and HP each drive the IN pin of a second section
built from a core with its own supply, ties and IBIAS. Nothing schematic is simulated, so signoff judges
the lp_cutoff row on the extracted core. A whole run of that configuration (`signoff run
signoff/zapkhn_core.toml`, verdict SIGNOFF OPEN) on the circuit before the degenerated follower passed
DRC, LVS and extraction, caught the planted layout fault, and gave the cutoffs below, within 0.01 MHz of
the whole circuit in the Results table. It has not been repeated on the present circuit. On the
present layout, `signoff run signoff/zapkhn_core.toml` with `--only drc`, `--only lvs` and `--only pex`
each passed, and LVS of the core failed with the planted layout fault applied (C2 one unit short).

| figure | typ | ss | ff | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| LP -3 dB frequency (MHz), limit 8.0 to 14.5 | 9.55 | 7.57 (missed) | 12.75 | 13.35 | 7.42 (missed) | extracted core, `signoff run signoff/zapkhn_core.toml` |

![core layout](doc/layout_core.png)
