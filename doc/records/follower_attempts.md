# Follower lag attempts

Each attempt below is a set of sizes simulated on the schematic with `signoff sim signoff/zapkhn.toml`
and the benches named, in a scratch copy of the repository with the edits listed. Rows still missed
after these attempts stay in signoff/pending with the best figure.

## Attempt 1: the first whole circuit

Pairs Y1/Y2 and Y3/XS, a 100 um2 compensation cap, C1 47.1 um and C2 74.1 um square, no series leads.
The whole sign-off run gave loop_pm 46.1 deg at typ and 39.5 at ss, lp_cutoff 15.04 MHz at ff and
response 1.80 dB at typ. The benches' fixture then set vdd to 3.3 V and dvdd to 1.2 V after the corner
header, so those corner figures are at 3.3 V.

## Attempt 2: Y1 paired with the X sense

Pairs Y1/XS and Y3/Y2, otherwise as attempt 1, ac and loop at typ: lp_cutoff 11.27 MHz, Q 0.725,
response 1.33 dB, loop_pm 44.4 deg. With series rppd of 2 by 0.5 um at C1 and 2 by 0.9 um at C2:
lp_cutoff 10.56 MHz, Q 0.683, response 0.65 dB, loop_pm 45.0 deg. With a 400 um2 compensation cap, series
rppd of 2 um and 1.2 um, C1 49.3 um and C2 71.7 um, at five corners (still at 3.3 V through the
fixture): loop_pm 61.6 deg at typ and 48.7 at ff_cold, lp_cutoff 15.85 MHz and Q 0.95 at ss_hot, 15.41
MHz at ff, response 0.99 dB at typ. The ac operating point failed at ss and ff_cold without the transient
fallback.

## Attempt 3: first pairing with series leads, at the corner supplies

Pairs Y1/Y2 and Y3/XS, a 196 um2 compensation cap, series rppd of 2 by 1.2 um on both capacitors, C1 44.5
um and C2 73.5 um, ac and loop at five corners. loop_pm 51.6 deg at typ, 45.2 at ss, 39.5 at ff_cold;
lp_cutoff 11.19 MHz at typ, 15.46 at ss_hot, 14.88 at ff; f0 12.36 MHz at typ against 11.8; response
1.76 dB at typ and 3.36 at ss_hot. Every operating point converged without the fallback.

## Attempt 4: Y1 paired with the X sense, with series leads

Pairs Y1/XS and Y3/Y2, a 256 um2 compensation cap (380 fF), series rppd of 2 by 0.7 um at C1 and 2 by
1.1 um at C2, C1 47.1 um and C2 74.1 um, schematic, `signoff sim signoff/zapkhn.toml ac loop iq ddcc_v
--corner typ,ss,ss_hot,ff,ff_cold`, with the transient fallback.

| corner | lp_cutoff (MHz) | bp_q | response (dB) | loop_pm (deg) | crossover (MHz) |
|---|---|---|---|---|---|
| typ | 10.90 | 0.695 | 0.83 | 54.8 | 86.1 |
| ss | 8.71 | 0.672 | 0.46 | 47.0 | 102.7 |
| ss_hot | 14.85 | 0.815 | 2.37 | 67.8 | 62.7 |
| ff | 14.30 | 0.753 | 1.66 | 62.7 | 71.0 |
| ff_cold | no figure | no figure | no figure | 40.0 | 115.1 |

At ff_cold the operating points of the ac and iq benches failed, the transient fallback included, and
a longer supply-ramp transient ended in a held wrong state (see the design notes), so this pairing was
dropped.

## Attempt 5: first pairing, series leads, extracted core

Pairs Y1/Y2 and Y3/XS, a 256 um2 compensation cap, series rppd of 2 by 1.2 um at C1 and 2 by 1.4 um at
C2, C1 45.5 um and C2 79 um, core and ddcc extracted, `signoff sim signoff/zapkhn.toml ac loop --corner
typ,ss,ss_hot,ff,ff_cold`.

| corner | lp_cutoff (MHz) | bp_f0 (MHz) | bp_q | response (dB) | loop_pm (deg) |
|---|---|---|---|---|---|
| typ | 9.00 | 10.77 | 0.671 | 1.36 | 50.8 |
| ss | 7.18 | 8.98 | 0.643 | 0.86 | 44.3 |
| ss_hot | 12.44 | 13.35 | 0.769 | 2.84 | 62.6 |
| ff | 11.91 | 13.21 | 0.727 | 2.27 | 57.8 |
| ff_cold | 7.05 | 8.83 | 0.631 | 0.63 | |

## Attempt 6: the sizes now in spice/

As attempt 5 with a 289 um2 compensation cap (430 fF), C1 44.5 um and C2 77.3 um, which centres the BP
frequency at typ and lifts the margin at ss. Same command.

| corner | lp_cutoff (MHz) | bp_f0 (MHz) | bp_q | response (dB) | loop_pm (deg) |
|---|---|---|---|---|---|
| typ | 9.55 | 11.28 | 0.680 | 1.53 | 52.2 |
| ss | 7.57 | 9.39 | 0.649 | 0.98 | 45.8 |
| ss_hot | 13.35 | 13.96 | 0.793 | 3.12 | 63.7 |
| ff | 12.74 | 13.84 | 0.745 | 2.54 | 59.0 |
| ff_cold | 7.42 | 9.23 | 0.636 | 0.66 | 40.4 |

The LP cutoff stays below 8 MHz at ss and ff_cold while f0_typ holds the typical BP frequency near
11.3 MHz. With this pairing LP falls faster than the BP peak suggests (9.55 against 11.28 MHz at typ,
a ratio of 0.85 where an ideal biquad of Q 0.68 gives 0.96), so the window of the LP cutoff and the window of the
typical BP frequency cannot both be centred. The whole sign-off run gives the final figures.

# Degenerated follower

From attempt 7 on, the ddcc has the architecture's degenerated form: each input pair on split tails
with an rppd between the sources, a grounded cap_cmim at the first stage's output, and a class-AB X
stage whose devices and Z copies carry rppd in their sources. Sizes were first explored in a scratch
deck of one ddcc with R1, its sense gate and a second section's Y1 gate as loads, at the five corners
(loop gain by double injection, beta and alpha at each corner's passive f0), and then checked with the
project's benches in a scratch copy of the repository, on the schematic, with
`signoff sim signoff/zapkhn.toml BENCHES --schematic --corner typ,ss,ff,ss_hot,ff_cold`. The net
phase is that of the integrator of U1 (beta from Y1 and alpha) at the corner's f0, less the lead of
the series rppd, which the later attempts take into account through C1 and C2.

## Attempt 7: first degenerated sizes

Input devices 48/1.4 um at 50 uA with Rs 12 kohm (gm Rs/2 near 3.5), mirror with 0.25 V of rppd,
X devices at 100 uA with 2 kohm, a 100 um2 compensation cap, no cascodes on the Z copies (their output
resistance was 0.7 to 2.4 Mohm without them, and the PMOS cascode had no headroom at 3.0 V). Loop,
ddcc_v and ddcc_i at typ: crossover 24.5 MHz, margin 74.6 deg, beta 0.972 and 24.7 deg of lag at
11.25 MHz. Node a carried about 430 fF of MOS capacitance (the output gates, the wide input drains and
the class-AB pair) beside 150 fF of cap_cmim, so the crossover followed the MOS devices and not f0.

## Attempt 8: inputs at 100 uA, floating pair starved

Inputs 60/1.5 um at 100 uA, output devices 16/1 and 10/2 um at 70 uA with 2.9 kohm, no compensation
cap. Loop at five corners: crossover 28.4 (ss_hot) to 40.4 MHz (ff_cold), margin 59.4 to 68.9 deg, net
phase -11.4 deg at typ, -18.4 at ss_hot and -9.4 at ff_cold. The floating class-AB PMOS sat in the
common well at AVDD with its source at node a, so body effect lifted its threshold, the bias replica
lost its headroom at ss and the class-AB pair split 26 to 3 uA: the NMOS half of the X stage followed
node a by a gain of 0.24 to 0.66 over the corners. The floating PMOS and its replica now sit in wells
of their own, tied to their sources.

## Attempt 9: small fast devices, first filter figures

Inputs 50/1 um at 150 uA with Rs 5.8 kohm, X devices 32/0.45 and 12/0.5 um with 4 kohm, first-stage
output on the NMOS gate node, the old C1:C2 of 1:3. ac and loop at five corners:

| corner | lp_cutoff (MHz) | bp_f0 (MHz) | bp_q | response (dB) | loop_pm (deg) |
|---|---|---|---|---|---|
| typ | 9.13 | 11.9 | 0.594 | 0.46 | 62.5 |
| ss | 7.62 | 10.0 | 0.583 | 0.37 | 61.2 |
| ss_hot | 11.6 | 14.7 | 0.614 | 0.98 | 64.1 |
| ff | 10.4 | 13.5 | 0.604 | 0.79 | 67.7 |
| ff_cold | 7.44 | 9.86 | 0.582 | 0.39 | 61.5 |

With the small lag left, C1:C2 of 1:3 gave Q near 0.6. With C1 and C2 at 50 and 71 um and 400 and
200 ohm leads, the cutoff came to 9.01 to 14.0 MHz and Q to 0.707 to 0.754, but the response reached
1.57 dB at ff: HP read 1 to 1.5 dB low above f0, because the DC loop gain of the follower was only 8
at ff (beta 0.87). The first-stage output on the NMOS gate node also left the input devices' drains
within 0.11 V of saturation at ff, so the output went back to the PMOS gate node.

## Attempt 10: the sizes now in spice/

The scratch deck ran a constrained random search over the sizes: integrator phase within about
1 deg of typ at every corner, margin at least 55 deg, DC beta at least 0.955, gm Rs/2 at least 3,
input devices of at least 60 um2, mirror devices of at least 50 um2, an offset estimate from the
kit's mismatch coefficients, and every device at least 0.3 V clear of triode with the inputs
0.25 V from mid-rail. Its best sizes were rounded into spice/ddcc.sp: inputs 100/0.65 um at 135 uA
with 3.5 kohm (gm Rs/2 = 3.17 at typ), mirror 70/0.8 um with 0.24 V of rppd, X devices 25.5/0.47 and
46/1.1 um at 103 uA with 3.45 kohm (gm Ro 2.1 and 3.1), a class-AB pair of 13.5 uA and a 10 um
cap_cmim at node a; C1 and C2 51.3 and 72.8 um with 300 ohm leads. Schematic, ac, loop and ddcc_i:

| corner | lp_cutoff (MHz) | bp_f0 (MHz) | bp_q | response (dB) | loop_pm (deg) | crossover (MHz) | integrator 1 (deg) | integrator 2 (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | 10.82 | 10.85 | 0.723 | 0.83 | 54.7 | 70.8 | -5.27 | -6.21 |
| ss | 8.82 | 8.99 | 0.709 | 0.67 | 55.1 | 74.5 | -4.18 | -5.02 |
| ss_hot | 13.73 | 13.44 | 0.736 | 1.07 | 53.7 | 70.9 | -6.68 | -7.73 |
| ff | 13.65 | 13.35 | 0.743 | 0.85 | 57.1 | 71.1 | -6.66 | -7.72 |
| ff_cold | 8.81 | 8.99 | 0.704 | 0.80 | 54.9 | 70.1 | -4.17 | -5.01 |

The crossover now stays within 70 to 75 MHz over the corners, where it spread from 57 to 97 MHz
before, but it does not rise with f0: node a is still mostly MOS capacitance (about 60 % of it), and
the MOS terms that degeneration leaves (gm Rs/2 of 3, gm Ro of 2 to 3) fall at 85 C, where the bcs
passives raise f0. The integrator phase therefore spreads -1.5 to +1.1 deg about typ, against the
+-1 deg of the plan. A larger cap_cmim at node a makes the crossover follow f0 more closely, but at
the current of this design each step of it lengthens the lag by more than it narrows the spread
(12 um gave -1.5 to +1.3 deg in the scratch deck). The mismatch run gave |mean| + 3 sigma of
16.5 mV (sigma 5.2 mV, schematic, 30 samples).

## Attempt 11: extracted core, outputs at the capacitor plates, inputs at 160 uA

The sizes of attempt 10 were drawn (layout/core.py) and simulated with the core and the ddcc extracted,
`signoff sim signoff/zapkhn.toml ac loop ddcc_i iq --corner typ,ss,ff,ss_hot,ff_cold`. The wiring of
node a (104 fF) and of X (37 fF, with the load section's input 300 fF of C_X in all) took the
crossover from 70 to 64 MHz. With the leads and capacitors of attempt 10 the ac bench gave a response
error of 1.11 to 1.80 dB, from LP and BP above their ideal near 30 to 45 MHz, where the zeros of the
series leads act. Moving the lead between the integrators (r1 from 0 to 600 ohm, r2 from 50 to 550
ohm, eleven pairs) did not bring it below 1.03 dB, because the lead of r1 also lowers HP between 5
and 10 MHz and that of r2 lifts LP above 30 MHz. BP and LP were then taken at the capacitor plates,
with both conveyors still sensing the integrator nodes ahead of the leads: 0.64 to 1.07 dB. Raising
the cap_cmim at node a to 12 um made the HP error at ss_hot worse (1.39 to 1.49 dB), so it stayed at
10 um. The inputs went from 135 to 160 uA with the tails and the mirror scaled (the typical AVDD
current from 1.74 to 1.96 mA), and C1, C2, r1 and r2 were retuned to 49.7 and 70.29 um, 350 and
300 ohm. Extracted, at commit 062369d:

| corner | lp_cutoff (MHz) | bp_f0 (MHz) | bp_q | response (dB) | loop_pm (deg) | crossover (MHz) | integrator 1 (deg) | integrator 2 (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | 10.91 | 10.79 | 0.741 | 0.61 | 56.4 | 64.6 | -5.10 | -6.21 |
| ss | 8.92 | 8.99 | 0.726 | 0.82 | 56.4 | 67.4 | -3.99 | -4.99 |
| ss_hot | 13.81 | 13.31 | 0.754 | 0.96 | 55.3 | 64.3 | -6.63 | -7.87 |
| ff | 13.67 | 13.19 | 0.766 | 0.70 | 58.4 | 65.4 | -6.51 | -7.76 |
| ff_cold | 8.90 | 8.99 | 0.724 | 0.80 | 56.4 | 64.6 | -3.93 | -4.92 |

Every row of the ac and loop benches holds at the five corners. Against the plan, the typical LP
cutoff (10.91 MHz) lies in its 10.8 to 11.0 MHz window but 3.2 % below the 11.28 MHz of the ideal
biquad of the measured f0 and Q, just outside the 3 % asked for, the margin is at least 55.3 degrees but not 63 at typ, Q is 0.724 to 0.766 against
0.66 to 0.74, the crossover is 4.6 to 7.2 times f0 against 10 to 12, and each integrator's phase lies
-1.5 to +1.2 degrees (integrator 1) and -1.7 to +1.3 degrees (integrator 2) about its typical value
against +-1 degree. The whole sign-off run gives the final figures.
