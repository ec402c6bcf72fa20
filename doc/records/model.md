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
3. The wiring of BP and LP (the capacitor plates), of the integrator nodes ahead of the series leads,
   of HP and of U2's X comes from the extracted core's capacitors, less those that the extracted ddcc
   already carries on its own pins.
4. benches/model_core.sp (extracted core) and benches/model_filter.sp (model) give the LP cutoff with
   IN through 1 kohm and LP, BP and HP each driving a second section, and the bench prints
   model.lp_f3db_error_pct.

An AC run does not read the large-signal shape, so the model bench leaves it out. The model_wake bench
(`python3 -m zapkhn.model wake`) repeats steps 1 to 3, fits the shape from benches/model_dc.sp, and
runs benches/model_wake.sp, the wake bench on the model with the sequencer in d_cosim. Its card
(model_params.sp in its run folder) is the one that `make sweep-thd` and `make duty-cycle` use.

## LP cutoff

Runs: the model bench of the whole sign-off run in CI on a clean clone of commit 426188c. Both cutoffs
of a row are from the same run, the core extracted.

| corner | core (MHz) | model (MHz) | error | row model_cutoff, +-3 % |
|---|---|---|---|---|
| typ | 10.911 | 10.715 | -1.80 % | met |
| ss | 8.920 | 8.804 | -1.31 % | met |
| ff | 13.672 | 13.318 | -2.59 % | met |
| ss_hot | 13.805 | 13.428 | -2.73 % | met |
| ff_cold | 8.901 | 8.787 | -1.29 % | met |

The model reads low at every corner, by more at the hot ones, where the follower lags most: its
single follower pole per input and R_X and L_X, fitted up to 30 MHz, give a little more lag at f0
than the extracted ddcc. The error stays inside the row.

Fitted terms of the same runs:

| corner | beta0 (Y1) | tbeta (Y1, ps) | alpha0 | R_X (ohm) | L_X (uH) | C_X with load (fF) |
|---|---|---|---|---|---|---|
| typ | 0.9982 | 6.0 | 1.0070 | 115.2 | 5.22 | 300.9 |
| ss | 0.9988 | -22.7 | 1.0073 | 113.7 | 5.69 | 301.4 |
| ff | 0.9983 | 13.1 | 1.0064 | 113.5 | 4.68 | 303.0 |
| ss_hot | 0.9981 | 17.6 | 1.0072 | 102.4 | 4.73 | 304.6 |
| ff_cold | 0.9983 | 3.9 | 1.0071 | 117.2 | 5.61 | 299.8 |

beta0 is the source's gain before R_X, so it reads about 1.0 where the ddcc_v bench, loaded by R1,
reads 0.954. The extra wiring was 100 fF on BP and 116 fF on LP (open clamps included), 44 and 55 fF
on their integrator nodes, 55 fF on HP and 26 fF on U2's X.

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
f0ef0d0, whose circuit is that of the CI run above. The THD that follows is compared with the
transistors in doc/records/sweep_thd.md.

| corner | vshape (V) | even (1/V) | kcm (1/V) | kcm3 (1/V^3) |
|---|---|---|---|---|
| typ | 2.630 | -0.1343 | 0.2907 | -0.004132 |
| ss | 1.778 | -0.03773 | 0.08953 | -0.03348 |
| ff | 10 | -0.1414 | 0.3104 | 0.004909 |
| ss_hot | 1.096 | -0.1110 | 0.2441 | -0.01107 |
| ff_cold | 4.169 | -0.1365 | 0.2927 | 0.0002458 |

The degenerated input pairs leave the Y1 curve almost straight over +-0.3 V, so vshape runs to the
end of its search range (10 V) at ff, and even and kcm take up the curvature between them.

## Wake

One off/on transient of each at typ: EN rises at 71 ns with IN 100 mV above mid-rail, the sequencer in
d_cosim and the same drivers. The transistors come from the wake bench of the CI run above (core
extracted, shifters from their schematic), the model from the model_wake bench at typ
(`signoff sim signoff/zapkhn.toml model model_wake --corner typ` in a scratch copy of commit f0ef0d0,
the same circuit).

| figure | transistors | model |
|---|---|---|
| EN to READY | 459.3 ns | 459.3 ns |
| EN to LP within 1 % | 351.5 ns | 379.6 ns |
| LP error at READY | 0.000004 % | 0.0067 % |

READY comes from the same sequencer and readback timing in both, so it agrees. LP settles 28 ns later
on the model, whose bias wakes with one time constant (twake, 25 ns) set by hand, and whose follower
reads a little more lag at f0 than the extracted ddcc (LP cutoff -1.8 % at typ); which of the two
accounts for the difference was not traced.

## Supply and IBIAS

The model draws iq_on from AVDD in proportion to its wake state and iq_off at all times. The IBIAS pin
is a resistance to VSS whose conductance follows the same state from 1/rbias_on in ON to 1/rbias_off
in OFF, so the reference mirror of the benches runs at 20 uA into it when on and saturates against
AVDD when off, as on the transistors. Nothing else in the model reads the pin.

| parameter | value | source |
|---|---|---|
| iq_on | 1.98 mA | iq bench at typ, 2.000 mA with the reference's output leg, less that leg's 20 uA |
| iq_off | 4 nA | set by hand near the pd bench's figure at ff |
| rbias_on | 106 kohm | 2.12 V at 20 uA, where the ac bench prints 2.118 V at typ |
| rbias_off | 36 Gohm | 0.1 nA at 3.6 V, the leakage of the series PMOS at ff and 85 C in operating points of the bias alone |

The iq and ac figures come from `signoff sim signoff/zapkhn.toml iq ac --corner typ -j 1` on commit
0d0e8b3, macro extracted. The pin's voltage is not fitted at each corner.

## Not carried

The model has no noise, no mismatch or offset, no supply dependence of its terms within a corner, and
no boost current. Its shifter delay (tshift, 3 ns), wake time constant, clamp conductance, supply
currents and IBIAS resistances are set by hand from the transistors' benches and are not fitted at
each corner.
