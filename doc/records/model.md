# Model against the transistors

model/zapkhn.va writes each DDCC as a Thevenin follower and a current copy. The X output is the sum of
the three Y inputs, each through its own time constant, behind R_X and L_X, and the Z output copies
alpha0 times the whole X current, so the current into C_X reaches the integrator as it does in the
transistors. R_X and L_X against C_X give the follower its peaking and most of its lag at f0, so the
same terms hold for U1, whose X also drives the HP load, and for U2, whose X does not.

The model bench (`python3 -m zapkhn.model cutoff`, bench `model` of signoff/zapkhn.toml) fits these
terms at each corner and compares the model with the extracted core. Its steps are:

1. benches/model_passives.sp simulates the core's rppd and cap_cmim, and its open HOLD clamps, copied
   from spice/core.sp, at the corner.
2. benches/model_ddcc.sp drives each Y input, X and Z of the extracted ddcc with U1's load and bias.
   zapkhn/fit.py takes alpha0 and the whole X capacitance from the lead of alpha, R_X and L_X from
   the X impedance less that capacitance, and beta0 and a time constant for each input from the beta
   transfer with the output impedance taken out. The Y and Z admittances give C_Y, R_Z and C_Z.
3. The wiring of BP, LP, HP and U2's X comes from the extracted core's capacitors, less those that
   the extracted ddcc already carries on its own pins.
4. benches/model_core.sp (extracted core) and benches/model_filter.sp (model) give the LP cutoff with
   IN through 1 kohm and LP, BP and HP each driving a second section, and the bench prints
   model.lp_f3db_error_pct.

An AC run does not read the large-signal shape, so the model bench leaves it out. The model_wake bench
(`python3 -m zapkhn.model wake`) repeats steps 1 to 3, fits the shape from benches/model_dc.sp, and
runs benches/model_wake.sp, the wake bench on the model with the sequencer in d_cosim. Its card
(model_params.sp in its run folder) is the one that `make sweep-thd` and `make duty-cycle` use.

## LP cutoff

Runs: the model bench of the whole sign-off run in CI on a clean clone of commit 483efd5, which gave
the same cutoffs as `signoff sim signoff/zapkhn.toml model --corner C`, one corner at a time, on the
commit that added this record. Both cutoffs of a row are from the same run, the core extracted.

| corner | core (MHz) | model (MHz) | error | row model_cutoff, +-3 % |
|---|---|---|---|---|
| typ | 9.553 | 9.554 | +0.01 % | met |
| ss | 7.573 | 7.638 | +0.87 % | met |
| ff | 12.745 | 12.543 | -1.58 % | met |
| ss_hot | 13.347 | 13.197 | -1.12 % | met |
| ff_cold | 7.420 | 7.466 | +0.62 % | met |

Fitted terms of the same runs:

| corner | beta0 (Y1) | tbeta (Y1, ps) | alpha0 | R_X (ohm) | L_X (uH) | C_X with load (fF) |
|---|---|---|---|---|---|---|
| typ | 1.0014 | -209.5 | 0.9914 | 74.5 | 5.70 | 313.7 |
| ss | 1.0001 | -128.8 | 0.9944 | 67.8 | 5.10 | 312.6 |
| ff | 1.0026 | -273.3 | 0.9877 | 83.5 | 6.39 | 318.1 |
| ss_hot | 1.0010 | -260.9 | 0.9926 | 90.9 | 7.37 | 307.1 |
| ff_cold | 1.0010 | -161.6 | 0.9904 | 60.7 | 4.40 | 322.3 |

beta0 is the source's gain before R_X, so it reads about 1.0 where the ddcc_v bench, loaded by R1,
reads 0.973. The negative time constants are a small lead left once R_X and L_X are taken out.
The extra wiring was 60 fF on BP and on LP (open clamps included), 40 fF on HP and 25 fF on U2's X.

## Large-signal shape

The follower balances its two input pairs, G1 (VY1 - VY2) = G2 (VX - VY3), and each pair's
transconductance follows its own common mode. With VX near VY1 - VY2 + VY3 the common modes of the
two pairs differ by VY2 - VY3, and the model writes the ratio G1/G2 as 1 + kcm u + kcm3 u^3 with
u = VY2 - VY3, which adds (VY1 - VY2)(kcm u + kcm3 u^3) to VX. To first order the term is the same
whichever Y input shares a pair with the X sense. It vanishes when Y1 or Y3 moves alone and is largest
when IN and LP swing in antiphase, as they do in U1 below f0. Each input also keeps its own shape,
g(v) = t (1 + even t) with t = vshape tanh(v / vshape).

benches/model_dc.sp sweeps Y1 of the extracted ddcc from 1.3 to 2.0 V, first with Y3 at mid-rail and
then with Y3 mirrored about 1.65 V. vshape and even are fitted to the first sweep over +-0.3 V. What the
shapes of Y1 and Y3 leave of the second sweep over +-0.2 V, the linear input range, is fitted to the
pair term by least squares, which gives kcm and kcm3 at each corner. The terms below come from the
model_wake runs of `make sweep-thd` (build/sweep/model_CORNER, ddcc and core extracted) on commit
2383beb. The THD that follows is compared with the transistors in doc/records/sweep_thd.md.

| corner | vshape (V) | even (1/V) | kcm (1/V) | kcm3 (1/V^3) |
|---|---|---|---|---|
| typ | 1.738 | 0.02622 | 0.02059 | 1.104 |
| ss | 1.445 | 0.02999 | 0.01047 | 1.453 |
| ff | 2.188 | 0.01939 | 0.03603 | 0.8304 |
| ss_hot | 1.995 | -0.009683 | 0.0907 | 0.7329 |
| ff_cold | 1.318 | 0.05661 | -0.04098 | 1.685 |

The tanh of each input's shape cannot follow the Y1 curve where it steepens, so even moves from corner
to corner and kcm takes up what it leaves of the antiphase curve.

## Wake

One off/on transient of each: EN rises at 71 ns with IN 100 mV above mid-rail, the sequencer in
d_cosim and the same drivers. Both come from the whole sign-off run in CI of commit 483efd5:
the transistors from its wake bench at typ (core extracted, shifters from their schematic), the model
from the wake step of its model bench at typ, with the parameters fitted in that run. That step is now
the model_wake bench. In its runs of the same `make sweep-thd`, with kcm and kcm3 in the model, EN to
READY was 479.3 to 479.4 ns, LP within 1 % after 353.1 ns at typ and 361.3 to 368.8 ns at the other
corners, and the error at READY at most 0.0047 %.

| figure | transistors | model |
|---|---|---|
| EN to READY | 479.3 ns | 479.3 ns |
| EN to LP within 1 % | 344.1 ns | 352.9 ns |
| LP error at READY | 0.033 % | 0.002 % |

READY comes from the same sequencer and readback timing in both, so it agrees. LP settles 9 ns later
on the model, whose bias wakes with one time constant (twake, 25 ns, set from the transistors'
bias_tau_ns of 25.3 ns in that run) and so is a little slower to reach its final gain. The
transistors leave LP 0.033 % from final at READY because their bias lines still move when the clamps
open (bias_at_release_pct 0.27 % in that run), which the model does not carry.

At the other corners of the same run the model gives EN to READY 479.3 to 479.4 ns, LP within 1 %
after 361.6 to 369.2 ns and an error at READY of at most 0.005 %, and the transistors 479.3 to 479.4 ns,
327.9 to 365.3 ns and at most 0.071 % (doc/datasheet.md).

## Not carried

The model has no noise, no mismatch or offset, no supply dependence of its terms within a corner, and
no boost current. Its shifter delay (tshift, 3 ns), wake time constant, clamp conductance and supply
currents are set by hand from the transistors' benches at typ and are not fitted at each corner.
