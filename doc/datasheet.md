# zapkhn datasheet

## Overview

zapkhn is a second-order state-variable (KHN) filter macro with simultaneous low-pass, band-pass and
high-pass outputs at 11.25 MHz and Q 0.707, for the baseband of a duty-cycled receiver on IHP SG13G2.
The signal path is two plus-type DDCCs on 3.3 V sg13_hv devices with two grounded rppd resistors
(R1 = R2 = 2.5 kohm) and two grounded cap_cmim capacitors. A sequencer on the 1.2 V logic supply
powers the filter up from EN, holds its integrators at mid-rail while the bias settles, and raises
READY once LP is valid. With EN low the filter draws only leakage.

Each DDCC has two NMOS input pairs (Y1/Y2 and Y3/X) on a PMOS mirror, a class-AB X stage with a
floating class-AB control, and cascoded Z copies of the X output devices, so that
VX = VY1 - VY2 + VY3 and IZ = IX. U1 forms HP = IN - BP + LP at its X node, and its Z current
integrates on C1 into BP. U2 forms -BP at its X node, and its Z current integrates on C2 into LP.

| output | transfer | sign |
|---|---|---|
| HP | s^2 / D(s) | non-inverting |
| BP | (w0/Q) s / D(s) | non-inverting |
| LP | -w0^2 / D(s) | inverting, DC gain -1 |

D(s) = s^2 + s w0/Q + w0^2, with w0 = 1/sqrt(R1 R2 C1 C2) and Q = sqrt(R1 C1 / (R2 C2)) for ideal
conveyors. The drawn C1 (2.97 pF) and C2 (8.96 pF) are the totals less the Z-node parasitics, and
their ratio is set at 1:3 against the Q rise that the X-follower lag causes. Each capacitor is reached
through a short rppd (190 and 216 ohm), whose phase lead of omega r C offsets the follower lag at typ.

## Block diagram

```
  IN --> U1 (Y1 IN, Y2 BP, Y3 LP) --X-- HP, R1 to VMID --Z-- BP, C1 to VSS
  VMID -> U2 (Y1 VMID, Y2 BP, Y3 VMID) --X-- R2 to VMID --Z-- LP, C2 to VSS
  IBIAS -> bias (VBN, VBP, VBNC, VBPC, wake boost)
  zapkhn_seq -> ENABLE, BOOST, HOLD -> three level shifters -> core
  core -> ENABLE_RB, HOLD_RB -> zapkhn_seq -> READY
```

## Pins

| pin | direction | domain | use |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | ground | 0 V | common ground |
| VMID | input | 1.65 V | mid-rail, low impedance |
| IBIAS | input | AVDD | 20 uA reference current sourced into the pin |
| IN | input | VMID +- 0.2 V | filter input, a MOS gate |
| LP, BP, HP | output | VMID +- 0.25 V | filter outputs |
| CLK | input | DVDD | 50 MHz clock |
| RST_N | input | DVDD | asynchronous reset, active low |
| EN | input | DVDD | wake request, asynchronous |
| READY | output | DVDD | LP settled and valid |

EN must stay low until both supplies are up. A wake requested before AVDD runs three clocks of WAKE,
finds that ENABLE_RB never read low and returns to OFF, where it waits for ENABLE_RB to read low. That
happens once AVDD has reached about 0.66 V, so the wake waits for AVDD to start but not for it to be
fully up. In one run with AVDD ramped over 1 us (typ, extracted core, outside the sign-off, with the
earlier RTL that waited in OFF from the start, doc/records/crossings.md) READY rose with AVDD at 2.34 V
and LP 0.59 % from its final value, and a slower ramp can leave LP further out.

## Wake and power-down

| state | ENABLE | BOOST | HOLD | READY | leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | EN high after a two-flop synchroniser, and ENABLE_RB low if WAKE returned |
| WAKE | 1 | 1 | 1 | 0 | 3 clocks, ENABLE_RB read low since OFF and now high, HOLD_RB high (to OFF if ENABLE_RB never read low) |
| PAUSE | 1 | 0 | 1 | 0 | 8 clocks |
| SETTLE | 1 | 0 | 0 | 0 | 10 clocks and HOLD_RB low |
| ON | 1 | 0 | 0 | 1 | EN low |

Wake timing with EN rising 1 ns after a clock edge (edge 0), 20 ns clock:

```
edge      0  3     6                 14                    24
time (ns) 0  59    119               279                   479
EN        _/----------------------------------------------------
ENABLE    ___/--------------------------------------------------
BOOST     ___/-----\____________________________________________
HOLD      --------------------------\___________________________
READY     ___________________________________________/----------
state     OFF| WAKE | PAUSE          | SETTLE              | ON
```

BOOST ends eight clocks before HOLD is released, so the step that the end of the boost puts on the
bias lines settles while BP and LP are still clamped. READY rises 23 to 24 clocks after EN, depending
on the phase of EN against the clock. The wake bench raises EN just after an edge of its 20 ns clock
and gives 479 ns. With EN 0.1 ns after an edge the sequencer bench gives 480.2 ns (`make seqbench`,
model).

EN low or RST_N low clears the synchroniser and the state at once, so the macro powers down with no
clock edge. The state leaves OFF on the clock edge after the second synchroniser flop rises. The
readbacks pass two-flop synchronisers that run in every state, and a level shifter that fails to
switch keeps READY low. WAKE ends only when ENABLE_RB has read low since OFF and now reads high, with
HOLD_RB high, and SETTLE waits for HOLD_RB low. The low is remembered from OFF on, so an EN low pulse
shorter than the ENABLE readback delay does not delay the next wake. A WAKE that ends with no low seen
returns to OFF, which then waits for ENABLE_RB low, so a readback stuck high gives three clocks of
WAKE and then holds OFF. In OFF every NMOS gate line is at VSS and every PMOS gate line at AVDD, the X
outputs are high-impedance, IBIAS is shunted to VSS and BP and LP are clamped to VMID. Each
level-shifter latch powers up in its OFF state when DVDD is absent.

## Operating conditions

| parameter | value |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| VMID | 1.65 V from a 10 ohm source |
| IBIAS | 20 uA |
| load on each output | the input of a second section |

## Electrical characteristics

All figures in the first table come from one whole sign-off run, `signoff run signoff/zapkhn.toml` in
`make test` of CI on a clean clone of commit 483efd5. The core (both DDCCs, the bias, R1, R2, C1, C2 and
the clamps) and the lone ddcc of the ddcc, loop and model benches are simulated from the netlists that
signoff extracts from the drawn layout, with wiring capacitance, and the level shifters, readback
gates and drivers from their schematics. IN is fed through 1 kohm, and LP, BP and HP each drive the IN
pin of a second section. Corners: typ (tt, 3.3 V, DVDD 1.2 V, 27 C), ss (3.0 V, 1.08 V, -40 C,
passives wcs), ff (3.6 V, 1.32 V, 85 C, passives bcs), ss_hot (ss transistors, 3.0 V, 1.08 V, 85 C,
passives bcs), ff_cold (ff transistors, 3.6 V, 1.32 V, -40 C, passives wcs). Source "extracted" marks a
figure simulated with the extracted core or ddcc, "model" a figure of the Verilog-A model or of the
sequencer RTL against it. The flow rows come from the routed sequencer with the flow's own extraction.
Rows with one corner are stated at that corner only.

The table is generated by `python3 -m zapkhn.datasheet build/signoff/zapkhn/spec` from that run.

| row | figure | unit | limit | typ | ss | ff | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|---|---|
| lp_cutoff | ac.lp_f3db_mhz | MHz | 8.0 to 14.5 | 9.553 | 7.572 | 12.74 | 13.35 | 7.42 | extracted |
| bp_q | ac.bp_q |  | 0.6 to 0.85 | 0.6802 | 0.6493 | 0.7455 | 0.7926 | 0.6362 | extracted |
| lp_gain_100k | ac.lp_gain_100k_db | dB | -0.5 to 0.5 | -0.002112 | -0.002767 | -0.001922 | -0.002334 | -0.002452 | extracted |
| wake_ready | wake.ready_ns | ns | at most 500 | 479.3 | 479.4 | 479.3 | 479.4 | 479.3 | extracted |
| wake_settle | wake.lp_settle_ns | ns | at most 500 | 344.1 | 359.1 | 327.9 | 336.2 | 365.3 | extracted |
| pd_current | pd.avdd_ua | uA | at most 1.0 |  |  | 0.003835 |  |  | extracted |
| active_current | iq.avdd_ma | mA | at most 2.4 | 1.097 |  |  |  |  | extracted |
| lp_offset | mc.lp_offset_mv | mV | -20 to 20 | -14.31 to 13.84 |  |  |  |  | extracted |
| lp_noise | noise.lp_uvrms | uV | at most 300 (stretch) | 89.8 |  |  |  |  | extracted |
| lp_thd | thd.lp_thd_dbc | dBc | at most -40 (stretch) | -39.04 |  |  |  |  | extracted |
| f0_typ | ac.bp_f0_mhz | MHz | 10.7 to 11.8 | 11.28 |  |  |  |  | extracted |
| response | ac.response_error_db | dB | at most 1.0 | 1.526 | 0.9759 | 2.536 | 3.121 | 0.6601 | extracted |
| loop_pm | loop.phase_margin_deg | deg | at least 45 | 52.16 | 45.76 | 59.04 | 63.73 | 40.42 | extracted |
| model_cutoff | model.lp_f3db_error_pct | % | -3 to 3 | 0.0143 | 0.8707 | -1.584 | -1.118 | 0.6195 | model |
| seq_bench | seqbench.failures |  | at most 0 | 0 |  |  |  |  | model |
| seq_reset | seqbench.reset_unknowns |  | at most 0 | 0 |  |  |  |  | model |
| flow_slack_slow | flow.slack_slow_ns | ns | at least 0 | 0.4478 |  |  |  |  | extracted |
| flow_slack_fast | flow.slack_fast_ns | ns | at least 0 | 0.1578 |  |  |  |  | extracted |
| flow_route | flow.route_violations |  | at most 0 | 0 |  |  |  |  | extracted |
| lp_at_ready | wake.lp_at_ready_pct | % | at most 1 | 0.03329 | 0.06768 | 0.01374 | 0.07106 | 0.04002 | extracted |

The LP cutoff at ss and ff_cold, the response error at typ, ff and ss_hot, the phase margin at
ff_cold and the THD (a stretch row) are missed, and stand in signoff/pending with their causes and
attempts. The sequencer and flow rows read no analog corner, and signoff files them under typ.

The noise figure is from .noise, since ngspice devices are silent in transient. A by-hand .noise run
of one 2.5 kohm rppd alone (res_typ, 27 C, outside the sign-off) gave 6.44 nV/sqrt(Hz), its thermal
noise, so the resistors are counted.

DDCC terms at typ, from the ddcc_v and ddcc_i benches of the extracted ddcc (`signoff sim
signoff/zapkhn.toml ddcc_v ddcc_i --corner typ`; `make handcalc` prints the hand calculation beside
them, and doc/design_notes.md compares both at every corner):

| term | value |
|---|---|
| beta (Y1, Y2, Y3 to X) | 0.973 |
| beta phase at 11.25 MHz | -8.4 deg |
| beta -3 dB frequency | 142 MHz |
| alpha (X to Z) | 0.991 |
| alpha phase at 11.25 MHz | +3.0 deg |
| C_X | 331 fF |
| C_Y | 183 fF |
| R_X | 71 ohm |
| R_Z | 29 Mohm |
| C_Z | 9 fF |

## Area

| block | size | area | source |
|---|---|---|---|
| core (both DDCCs, bias, R1, R2, C1, C2, clamps) | 512.0 x 120.9 um | 61,907 um2 | extracted layout, core.area_um2 of `signoff run signoff/zapkhn_core.toml` |
| ddcc, each | 91.6 x 103.2 um | 9,453 um2 | extracted layout, ddcc.area_um2 of the same run |
| zapkhn_seq, routed | 103.4 x 103.4 um | 1,504 um2 of cells | routed layout, flow bench of the same run |

The level shifters and readback gates are not drawn yet.

## Sequencer implementation

zapkhn_seq is built from sg13g2_stdcell by the kit's stock OpenROAD flow (flow/run.py, `make flow`)
at a 50 MHz clock with 0.2 ns setup uncertainty, a 5 % early and late derate on cells and nets, and
both Liberty corners repaired in the same run. Each corner is then timed alone on the routed design
with the flow's extraction.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit | source |
|---|---|---|---|---|
| worst setup, hold, recovery or removal slack | 0.448 ns | 0.158 ns | at least 0 | extracted, routed sequencer, flow bench |
| detailed-route and antenna violations | 0 | | 0 | extracted, routed sequencer, flow bench |

The worst slack at both corners is a hold or removal check, with setup and recovery above 17.9 ns.
Recovery and removal are timed on the flops cleared by run_n. EN, RST_N and the readbacks are
asynchronous and get a one-period bound on their wiring in place of a timing check.

The self-checking bench (tb/seqbench.py, `make seqbench`) runs the RTL in Icarus through d_cosim
against the Verilog-A model at typical parameters over 26 cases: the whole wake, EN low pulses of 1,
10 and 19.9 ns ending 0.1 ns before a clock edge in every state, RST_N low in every state, each
readback stuck high and stuck low, and BOOST never high while HOLD is low. A reset test in Icarus
counts outputs that are unknown after reset. Both gave zero in the run above. The bench now also
requires READY within 480 ns of the release of EN or RST_N wherever READY must rise, and allows no late
clock after a short EN pulse. With the RTL that remembers the ENABLE_RB low, `make seqbench` and `make
flow` outside the sign-off gave 0 failures, 0 reset unknowns, READY at most 475.0 ns after the
release, worst slack 0.374 ns slow and 0.128 ns fast, and no route or antenna violation. A 27th case,
added after those runs, raises EN 0.1 ns after a clock edge. It is a listed miss, with READY 480.2 ns
after EN in `signoff sim signoff/zapkhn.toml seqbench`, which gave 0 failures in the other 26.

## Verilog-A model

model/zapkhn.va models the macro with the same pins, for runs too long for the transistors. Each DDCC
is a follower with R_X and L_X behind the sum of its Y inputs, each with its own time constant and a
fitted large-signal shape, and a Z copy of the whole X current, with C_Y, C_X, R_Z and C_Z. R1, R2, C1
and C2 and their series leads are the kit's devices at the corner, and the core's extracted wiring is
added on BP, LP, HP and U2's X. ENABLE and HOLD are continuous inputs: a first-order shifter delay, a
first-order wake of the bias, and smooth clamp conductances from BP and LP to VMID. With sequenced=0 a
continuous EN-driven ramp opens the clamps 280 ns after ENABLE rises, in place of the sequencer. The
model bench fits it to the extracted ddcc at each corner (doc/records/model.md).

| figure | typ | ss | ff | ss_hot | ff_cold | limit | source |
|---|---|---|---|---|---|---|---|
| model LP cutoff against the extracted core | +0.01 % | +0.87 % | -1.58 % | -1.12 % | +0.62 % | +-3 % | model, model bench |
| model EN to READY, sequencer in d_cosim | 479.3 ns | 479.4 ns | 479.3 ns | 479.4 ns | 479.3 ns | at most 500 | model, model bench |
| model LP error at READY | 0.0017 % | 0.0048 % | 0.0004 % | 0.0010 % | 0.0036 % | at most 1 | model, model bench |

The model does not carry the large-signal interaction of the two input pairs. At typ, 1 MHz and
400 mVpp its LP THD is -45.7 dBc against -39.0 dBc on the transistors (doc/records/sweep_thd.md, from
`make sweep-thd`). Its noise, mismatch and boost current are not modelled.

## Duty cycle

With EN high for 2 us in every 20 us (10 %), 1,000 cycles on the model at typ (sequenced=0, READY
taken as EN rising + 480 ns) gave a mean AVDD current of 110.0 uA (1.100 mA on, 4.0 nA off) and an LP
error at READY of at most 0.0026 %, with no cycle above 1 % (doc/records/duty_cycle.md, from
`make duty-cycle`). The boost current is not in the model, so it is not in that mean.

## Plots

The plots are written by zapkhn/plots.py (`make plots`) from the run folders of the whole sign-off run
named above, except the THD sweep, which `make sweep-thd` writes, and the layout, which `make layout`
draws.

![AC response of LP, BP and HP at typ, ss_hot and ff_cold, extracted core, ac bench of the whole sign-off run](ac_corners.png)

![Wake from EN at typ, extracted core, wake bench of the whole sign-off run](wake_typ.png)

![LP THD against input amplitude at typ, Verilog-A model and transistor points, make sweep-thd](sweep_thd.png)

![core layout, from make layout](layout_core.png)
