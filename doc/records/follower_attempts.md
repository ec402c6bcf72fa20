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
