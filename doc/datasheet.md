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

EN must stay low until both supplies are up. The sequencer leaves OFF only once ENABLE_RB reads low,
which it does once AVDD has reached about 0.66 V, so a wake requested before AVDD waits for it, but it
does not wait for AVDD to be fully up. In one run with AVDD ramped over 1 us (typ, extracted core,
outside the sign-off, doc/records/crossings.md) READY rose with AVDD at 2.34 V and LP 0.59 % from its
final value, and a slower ramp can leave LP further out.

## Wake and power-down

| state | ENABLE | BOOST | HOLD | READY | leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | EN high after a two-flop synchroniser, and ENABLE_RB low |
| WAKE | 1 | 1 | 1 | 0 | 3 clocks, ENABLE_RB high and HOLD_RB high |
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
and gives 479 ns.

EN low or RST_N low clears the synchroniser and the state at once, so the macro powers down with no
clock edge. The state leaves OFF on the clock edge after the second synchroniser flop rises. The
readbacks pass two-flop synchronisers that run in every state, and a level shifter that fails to
switch keeps READY low: OFF waits for ENABLE_RB low, WAKE for ENABLE_RB and HOLD_RB high, and SETTLE
for HOLD_RB low. After an EN low pulse shorter than the ENABLE readback delay, the next wake can start
one clock later. In
OFF every NMOS gate line is at VSS and every PMOS gate line at AVDD, the X outputs are high-impedance,
IBIAS is shunted to VSS and BP and LP are clamped to VMID. Each level-shifter latch powers up in its
OFF state when DVDD is absent.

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

All figures come from the whole sign-off run of signoff/zapkhn.toml in `make test`, with the core (both
DDCCs, the bias, R1, R2, C1, C2 and the clamps) and the lone ddcc of the ddcc and loop benches
simulated from their extracted layout with wiring capacitance, and the level shifters and drivers from
their schematics. IN is fed through 1 kohm and LP, BP and HP each drive the IN pin of a second section.
Corners: typ (tt, 3.3 V, 27 C), ss (3.0 V, -40 C, passives wcs), ss_hot (ss transistors, 3.0 V, 85 C,
passives bcs), ff (3.6 V, 85 C, passives bcs), ff_cold (ff transistors, 3.6 V, -40 C, passives wcs).

| parameter | condition | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| LP -3 dB frequency | five corners | 7.42 (ff_cold) | 9.55 | 13.35 MHz (ss_hot) | 8.0 to 14.5 MHz | extracted, ac |
| Q from BP | five corners | 0.636 | 0.680 | 0.793 | 0.60 to 0.85 | extracted, ac |
| BP centre frequency | typ | | 11.28 MHz | | 10.7 to 11.8 MHz | extracted, ac |
| LP gain at 100 kHz | five corners | -0.003 | -0.002 | -0.002 dB | +-0.5 dB | extracted, ac |
| response error | five corners | 0.66 | 1.53 | 3.12 dB (ss_hot) | at most 1 dB | extracted, ac |
| X-follower phase margin | five corners | 40.4 (ff_cold) | 52.2 | 63.7 deg | at least 45 | extracted ddcc, loop |
| EN to READY | five corners | 479.3 | 479.3 | 479.4 ns | at most 500 | extracted, wake |
| EN to LP within 1 % | 100 mV step, five corners | 327.9 | 344.1 | 365.3 ns | at most 500 | extracted, wake |
| LP error at READY | five corners | 0.014 | 0.033 | 0.071 % | at most 1 | extracted, wake |
| AVDD current, ready | typ | | 1.097 mA | | at most 2.4 | extracted, iq |
| AVDD current, EN low | ff | | 3.8 nA | | at most 1 uA | extracted, pd |
| LP offset, mean +- 3 sigma, worst side | typ, 30 samples | | 14.3 mV | | at most 20 | extracted, mc |
| LP noise, 1 kHz to 20 MHz | typ | | 89.8 uV | | at most 300 (stretch) | extracted, .noise |
| LP THD, 1 MHz, 400 mVpp | typ | | -39.0 dBc | | at most -40 (stretch) | extracted, thd |

The LP cutoff at ss and ff_cold, the response error at typ, ss_hot and ff, the phase margin at ff_cold
and the THD are missed, and stand in signoff/pending with their causes. The noise figure is from .noise, since ngspice devices are
silent in transient. A by-hand .noise run of one 2.5 kohm rppd alone (res_typ, 27 C, outside the
sign-off) gave 6.44 nV/sqrt(Hz), its thermal noise, so the resistors are counted.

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

The core measures 512.0 by 120.9 um, 61,907 um2 (core.area_um2 of `signoff run
signoff/zapkhn_core.toml --only lvs`), and each ddcc 91.6 by 103.2 um.

![core layout, from make layout](layout_core.png)

## Plots

The plots are written by zapkhn/plots.py (`make plots`) from the run folders of the whole sign-off run
or of a `signoff sim` run.

![AC response at typ, extracted core, from the ac bench of the whole sign-off run](ac_typ.png)

![Wake from EN at typ, extracted core, from the wake bench of the whole sign-off run](wake_typ.png)
