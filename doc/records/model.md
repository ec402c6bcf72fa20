# Model against the transistors

model/zapkhn.va writes each DDCC as a Thevenin follower and a current copy. The X output is the sum of
the three Y inputs, each through its own time constant, behind R_X and L_X, and the Z output copies
alpha0 times the whole X current, so the current into C_X reaches the integrator as it does in the
transistors. R_X and L_X against C_X give the follower its peaking and most of its lag at f0, so the
same terms hold for U1, whose X also drives the HP load, and for U2, whose X does not.

The model bench (`python3 -m zapkhn.model`, bench `model` of signoff/zapkhn.toml) fits these terms at
each corner and compares the model with the extracted core. Its steps are:

1. benches/model_passives.sp simulates the core's rppd and cap_cmim, and its open HOLD clamps, copied
   from spice/core.sp, at the corner.
2. benches/model_ddcc.sp drives each Y input, X and Z of the extracted ddcc with U1's load and bias,
   and sweeps Y1 at DC. zapkhn/fit.py takes alpha0 and the whole X capacitance from the lead of
   alpha, R_X and L_X from the X impedance less that capacitance, and beta0 and a time constant for
   each input from the beta transfer with the output impedance taken out. The Y and Z admittances
   give C_Y, R_Z and C_Z, and the DC sweep the large-signal shape.
3. The wiring of BP, LP, HP and U2's X comes from the extracted core's capacitors, less those that
   the extracted ddcc already carries on its own pins.
4. benches/model_core.sp (extracted core) and benches/model_filter.sp (model) give the LP cutoff with
   IN through 1 kohm and LP, BP and HP each driving a second section, and the bench prints
   model.lp_f3db_error_pct.
5. benches/model_wake.sp repeats the wake bench on the model, sequencer in d_cosim.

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

## Wake

One off/on transient of each: EN rises at 71 ns with IN 100 mV above mid-rail, the sequencer in
d_cosim and the same drivers. Both come from the whole sign-off run in CI of commit 483efd5:
the transistors from its wake bench at typ (core extracted, shifters from their schematic), the model
from the wake step of its model bench at typ, with the parameters fitted in that run.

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
