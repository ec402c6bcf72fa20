# Filter crossings

The ddcc, the whole filter and the bias were run with `signoff sim` (ngspice 45, the corner models of
ihp-sg13g2) at conditions between and beyond the five corners of signoff/zapkhn.toml. The core and the
ddcc are simulated from the netlists that signoff extracts from build/layout/core.gds and
build/layout/ddcc.gds, with wiring capacitance only, and the level shifters, the readback gates and
the drivers from their schematics. Each run was made once, outside CI, in a scratch copy of commit
062369d. No figure comes from the Verilog-A model.

## Degenerated follower

The scratch copy had a configuration signoff/crossings.toml (not committed): signoff/zapkhn.toml with
its limits file extended by two corners, tt_wcs and tt_bcs (tt transistors, 3.3 V, 27 C, DVDD 1.2 V,
res, cap and hbt at wcs or at bcs), and with the benches dc_in (benches/dc_in.sp) and wake_en_early
(benches/wake_en_early.sp) listed.

| Item | Command |
|---|---|
| ff, 3.0 V, 85 C | `signoff sim signoff/zapkhn.toml ddcc_i ac iq loop --corner ff --at vdd=3.0 -j 3` |
| tt, wcs and bcs passives | `signoff sim signoff/crossings.toml ddcc_i ac iq loop --corner tt_wcs,tt_bcs -j 3` |
| DC sweep at ss | `signoff sim signoff/crossings.toml dc_in --corner ss -j 1` |
| EN before AVDD | `signoff sim signoff/crossings.toml wake_en_early --corner typ -j 1`, then `python3 -m zapkhn.post wake` on its run folder |

| Bench | Figure | Row, limit | ff, 3.0 V, 85 C, bcs | tt, 27 C, wcs | tt, 27 C, bcs |
|---|---|---|---|---|---|
| ac | lp_f3db_mhz | lp_cutoff, 8 to 14.5 | 13.658, pass | 8.940, pass | 13.635, pass |
| ac | bp_q | bp_q, 0.60 to 0.85 | 0.765, pass | 0.728, pass | 0.758, pass |
| ac | lp_gain_100k_db | lp_gain_100k, -0.5 to 0.5 | -0.067, pass | -0.066, pass | -0.061, pass |
| ac | bp_f0_mhz | f0_typ (typ row), 10.7 to 11.8 | 13.16, outside | 8.966, outside | 13.235, outside |
| ac | response_error_db | response, at most 1.0 | 0.774, pass | 0.714, pass | 0.575, pass |
| loop | phase_margin_deg | loop_pm, at least 45 | 57.4, pass | 55.9, pass | 57.0, pass |
| loop | unity1_mhz | none | 64.8 | 60.7 | 68.9 |
| ddcc_i | integrator1_deg, integrator2_deg | none | -6.57, -7.84 | -4.39, -5.40 | -6.05, -7.29 |
| iq | avdd_ma | active_current (typ row), at most 2.4 | 1.980, pass | 1.952, pass | 1.967, pass |

Every row holds at the three crossings. The integrators' phase follows the passives as at the five
corners: with wcs passives at 27 C it lies 0.7 to 0.8 degrees on the cold side of typ, with bcs
passives 1.0 to 1.1 degrees on the hot side, and at ff with AVDD at 3.0 V as at ff.

DC sweep of IN over VMID +- 0.3 V in 5 mV steps at ss (3.0 V, -40 C, wcs passives): LP follows with a
gain of -0.992 and stays within 0.97 mV of its straight line over the whole sweep (296.8 mV at
VMID - 0.3 V, -298.6 mV at VMID + 0.3 V), BP within 2.7 mV and HP within 0.02 mV of VMID. The
degenerated pairs no longer switch inside the sweep. The operating point went through gmin stepping.

EN before AVDD, typ (DVDD up, EN rising at 101 ns, AVDD and the supplies that follow it ramped from 0.3
to 1.3 us): ENABLE_RB read low at 0.51 us with AVDD at 0.68 V, and READY rose at 0.97 us with AVDD at
2.21 V, LP then 19.5 % of its step from its final value; LP was within 1 % for good 1.26 us after EN.
With the faster bias of this circuit the sequence runs through before AVDD is up, so READY is no sign
that LP is valid when EN rises before AVDD, as the datasheet's rule on EN says.

The sections below come from the earlier circuit and its sequencer, and were not run again on this
one.

# Earlier circuit

## How the runs were made

The first group ran in the project with the sign-off configuration. The corner ff with `--at vdd=3.0` gives ff transistors, bcs passives, 85 C and DVDD 1.32 V with AVDD at 3.0 V.

The corners are fixed in the locked limits file, so every other run was made in a scratch copy of the repository under /tmp (without .git and build/signoff). Its scratch configuration signoff/crossings.toml, which is not committed, is signoff/zapkhn.toml with these additions:

- corners tt_wcs and tt_bcs (tt transistors, 3.3 V, 27 C, DVDD 1.2 V, res, cap and hbt at wcs or at bcs),
- benches dc_in (benches/dc_in.sp), dc_in_pairs and wake_en_early,
- the vars pd_deck and wake_deck, which name the decks of the pd and wake benches (pd.sp and wake.sp unless set with `-D`).

benches/dc_in.sp is part of the project. CI does not run it, because signoff/zapkhn.toml does not list it. The other decks below stayed in the scratch copy:

| Deck | Made from | Change |
|---|---|---|
| fixture_ramp.sp | benches/fixture.sp | AVDD, DVDD and the load supplies are PWL ramps of length `ramp` that start at `ta` (AVDD) and `td` (DVDD). VMID and the 20 uA references ramp with AVDD. |
| pd_avdd_first.sp, pd_dvdd_first.sp | benches/pd.sp | fixture_ramp.sp in place of fixture.sp, the drivers of drive_off.sp written out with their high level following DVDD, IN ramped with AVDD, tran to 5 us and the measures below. |
| wake_avdd_first.sp, wake_dvdd_first.sp | benches/wake.sp | fixture_ramp.sp, IN ramped with AVDD, EN rising at 3.311 us (0.211 us after both supplies are up), tran to 4.8 us and the measures below. |
| wake_en_early.sp | wake_dvdd_first.sp | EN rising at 1.5 us, while DVDD is up and AVDD has not started. |
| dc_in_pairs.sp | benches/dc_in.sp | saves the drain currents of the four input devices of U1 and U2 and prints the share of each pair's current on its first side. Needs `--schematic`, since the extracted devices are renumbered. |

Every ramp is 1 us long. In the AVDD-first decks `ta` is 0.1 us and `td` 2.1 us, and in the DVDD-first decks the two are swapped, so both supplies are up at 3.1 us. In the wake decks the clock and the reset release (41 ns) are as in benches/wake.sp and pass through buffers on DVDD, and the sequencer's bridges keep their fixed levels. The pd decks hold EN low throughout, and the wake decks hold it low until 3.311 us. The loads of the fixture ramp with the supply domain they belong to.

| Item | Directory | Command |
|---|---|---|
| ff, 3.0 V, 85 C | project | `signoff sim signoff/zapkhn.toml ddcc_v ac iq --corner ff --at vdd=3.0 -j 2 --out build/signoff/crossings.ff_3v0` |
| tt, wcs and bcs passives | scratch | `signoff sim signoff/crossings.toml ddcc_v ac iq --corner tt_wcs,tt_bcs -j 2 --out build/signoff/tt_passives` |
| DC sweep, extracted | scratch | `signoff sim signoff/crossings.toml dc_in --corner ss -j 1 --out build/signoff/dc_in_ss` |
| DC sweep, pair currents | scratch | `signoff sim signoff/crossings.toml dc_in_pairs --corner ss --schematic -j 1 --out build/signoff/dc_in_pairs_ss` |
| AVDD first | scratch | `signoff sim signoff/crossings.toml pd wake --corner typ -j 1 -D pd_deck=pd_avdd_first.sp -D wake_deck=wake_avdd_first.sp --out build/signoff/avdd_first` |
| DVDD first, pd | scratch | `signoff sim signoff/crossings.toml pd --corner typ -j 1 -D pd_deck=pd_dvdd_first.sp --out build/signoff/dvdd_first_pd` |
| DVDD first, wake | scratch | `signoff sim signoff/crossings.toml wake --corner typ -j 1 -D wake_deck=wake_dvdd_first.sp --out build/signoff/dvdd_first_wake` |
| EN before AVDD | scratch | `signoff sim signoff/crossings.toml wake_en_early --corner typ -j 1 --out build/signoff/en_early` |
| Fixed supplies, for comparison | project | `signoff sim signoff/zapkhn.toml wake --corner typ -j 1 --out build/signoff/crossings.wake_typ` |
| Shifter outputs during the AVDD ramp | scratch | `ngspice -b run.sp` on a copy of the pd run folder of the AVDD-first run, with its .spiceinit and seven more measures, of which one (AVDD at the ENH peak) failed, so AVDD levels are read from the ramp |

A figure is read against the limit of the row that names it in signoff/zapkhn.limits.toml. `--corner` makes signoff judge a row at the corner given even where the row names other corners. Those rows are marked "typ row" or "ff row" below, and their result says how the figure stands against the limit.

## Blocks at the crossings

| Bench | Figure | Row, limit | ff, 3.0 V, 85 C, bcs | tt, 3.3 V, 27 C, wcs | tt, 3.3 V, 27 C, bcs |
|---|---|---|---|---|---|
| ddcc_v | beta1_dc | none | 0.96415 | 0.97497 | 0.96963 |
| ddcc_v | beta2_dc | none | 0.96408 | 0.97488 | 0.96954 |
| ddcc_v | beta3_dc | none | 0.96407 | 0.97491 | 0.96957 |
| ddcc_v | beta_deg_f0 (deg) | none | -10.016 | -7.5801 | -8.6319 |
| ddcc_v | beta_f3db_mhz | none | 124.99 | 149.24 | 143.48 |
| ddcc_v | cy_ff | none | 188.88 | 181.3 | 184.2 |
| ddcc_v | rx_ohm | none | 84.739 | 70.569 | 70.728 |
| ac | lp_f3db_mhz | lp_cutoff, 8 to 14.5 | 11.931, pass | 7.246, miss | 11.607, pass |
| ac | bp_q | bp_q, 0.60 to 0.85 | 0.73161, pass | 0.64699, pass | 0.70587, pass |
| ac | lp_gain_100k_db | lp_gain_100k, -0.5 to 0.5 | -0.0023407, pass | -0.0024818, pass | -0.0018888, pass |
| ac | bp_f0_mhz | f0_typ (typ row), 10.7 to 11.8 | 13.202, outside | 8.9309, outside | 13.25, outside |
| ac | response_error_db | response, at most 1.0 | 2.3266, miss | 0.99306, pass | 1.9224, miss |
| iq | avdd_ma | active_current (typ row), at most 2.4 | 1.0968, pass | 1.0968, pass | 1.0968, pass |

The LP cutoff misses its row with wcs passives at 27 C, by 0.75 MHz. The whole sign-off run misses it at ss and ff_cold too (signoff/pending), which also carry wcs passives but are at -40 C, so the miss follows the passives more than the temperature. With bcs passives the BP centre frequency is 13.20 to 13.25 MHz, 17 to 18 % above its typical 11.25 MHz, and the response error is 1.9 to 2.3 dB. The supply current does not move with the passives, since every branch is mirrored from the 20 uA reference (1.096831 mA at ff 3.0 V, 1.096765 mA at both tt runs).

## DC transfer at ss, -40 C

IN was swept from VMID - 0.3 V to VMID + 0.3 V in 5 mV steps at the ss corner (ss transistors, 3.0 V, -40 C, wcs passives, DVDD 1.08 V). The fixture holds VMID at 1.65 V at every supply, so IN spans 1.35 V to 1.95 V. Levels are given from VMID. The straight line runs through the LP level at VMID with the slope taken over VMID +-20 mV, and the linear range is where LP stays within 3 mV (1 % of the 0.3 V span) of that line, interpolated between steps. The sweep has no row. Its operating point went through gmin stepping, and the extracted run took 6 min 42 s.

| Figure | Extracted (dc_in) | Schematic (dc_in_pairs) |
|---|---|---|
| LP at IN = VMID - 0.3 V (mV) | 274.89 | 274.89 |
| LP at IN = VMID + 0.3 V (mV) | -360.17 | -360.17 |
| BP at the low and high ends (mV) | 3.6279, 3.7889 | 3.6279, 3.7889 |
| HP at both ends (mV) | -1.4864 | -1.4864 |
| LP slope at VMID | -0.99974 | -0.99974 |
| Linear range of IN (mV from VMID) | -166.16 to 165.13 | -166.16 to 165.13 |
| Largest LP error from the line (mV) | 60.203 | 60.203 |
| IN - BP at the ends, U1 pair Y1/Y2 (mV) | -303.58, 296.25 | -303.58, 296.25 |
| LP - HP at the ends, U1 pair Y3/XS (mV) | 276.37, -358.68 | 276.37, -358.68 |

The extracted netlist adds capacitance only, so the two runs agree in every printed digit. LP follows IN with a gain of -1 to within 3 mV over about +-165 mV of IN. Beyond that it falls short at the low end (274.9 mV for 300 mV) and overshoots at the high end (-360.2 mV for -300 mV). BP and HP stand within 4 mV of VMID at both ends, because the integrator loops hold them there at DC.

The input pairs of U1 carry the whole signal. The share of each pair's current on its first side (xm1 for Y1/Y2, xm4 for Y3/XS) is taken from the schematic run:

| Pair | Share at VMID - 0.3 V | Share at VMID + 0.3 V | Fully switched (share below 1 % or above 99 %) |
|---|---|---|---|
| U1 Y1/Y2 (IN against BP) | 0.016853 | 0.97813 | not within the sweep |
| U1 Y3/XS (LP against HP) | 0.96580 | 0.0028843 | from IN = VMID + 290 mV (first step past 1 %) to the end |
| U2 Y1/Y2 (VMID against BP) | 0.49195 | 0.49159 | no |
| U2 Y3/XS (VMID against X2) | 0.50301 | 0.50336 | no |

The Y3/XS pair of U1 switches fully over the last two steps of the sweep, where LP stands about 350 mV below HP. LP has left its 1 % band long before that, at +165 mV. The Y1/Y2 pair of U1 carries 98.3 % on one side at the low end without switching fully, and the pairs of U2 stay balanced.

## Power-up order at typ

Every run is at typ (tt, 3.3 V, 27 C, typ passives, DVDD 1.2 V). avdd_alone_ua is the AVDD current averaged from 1.6 to 2.1 us, when one supply is up and the other has not started. avdd_ua is averaged from 4 to 5 us with both supplies up and EN low, and avdd_peak_ua is the largest AVDD current of the record. enh_max_v is the highest level of ENH (the ENABLE shifter's output into the core) while EN is low. ready_before_en_v is the highest level of READY before EN rises.

| Deck | Order | Figure | Value | Row, limit | Result |
|---|---|---|---|---|---|
| pd | AVDD first | avdd_ua | 0.0029719 | pd_current (ff row), at most 1.0 uA | pass |
| pd | AVDD first | avdd_alone_ua (DVDD absent) | 0.013719 | pd_current (ff row), at most 1.0 uA | pass |
| pd | AVDD first | dvdd_alone_ua | -0.0013391 | none | - |
| pd | AVDD first | avdd_peak_ua | 33.850 at 0.477 us | none | - |
| pd | AVDD first | enh_max_v | 0.90889 at 0.471 us | none | - |
| pd | DVDD first | avdd_ua | 0.0073529 | pd_current (ff row), at most 1.0 uA | pass |
| pd | DVDD first | avdd_alone_ua (AVDD absent) | -1.5848e-05 | none | - |
| pd | DVDD first | dvdd_alone_ua | 0.0005932 | none | - |
| pd | DVDD first | avdd_peak_ua | 8.1354 at 2.365 us | none | - |
| pd | DVDD first | enh_max_v | 0.60617 at 2.343 us | none | - |
| wake | AVDD first | ready_before_en_v | 0.17650 at 2.330 us | none, low taken as below DVDD/2 (0.6 V) | low |
| wake | AVDD first | enh_before_en_v | 0.91645 at 0.472 us | none | - |
| wake | AVDD first | avdd_alone_ua (DVDD absent) | 0.013713 | pd_current (ff row), at most 1.0 uA | pass |
| wake | AVDD first | avdd_off_ua (3.15 to 3.31 us) | 0.0048249 | pd_current (ff row), at most 1.0 uA | pass |
| wake | AVDD first | ready_ns | 479.33 | wake_ready, at most 500 ns | pass |
| wake | AVDD first | lp_settle_ns | 348.03 | wake_settle, at most 500 ns | pass |
| wake | AVDD first | lp_at_ready_pct | 0.037589 | lp_at_ready, at most 1 % | pass |
| wake | AVDD first | bias_settle_ns, bias_at_release_pct, bias_tau_ns | 190.75, 0.26690, 25.333 | none | - |
| wake | DVDD first | ready_before_en_v | 0.17650 at 0.330 us | none, low taken as below DVDD/2 (0.6 V) | low |
| wake | DVDD first | enh_before_en_v | 0.60642 at 2.343 us | none | - |
| wake | DVDD first | avdd_alone_ua (AVDD absent) | -1.5853e-05 | none | - |
| wake | DVDD first | avdd_off_ua (3.15 to 3.31 us) | 0.068195 | pd_current (ff row), at most 1.0 uA | pass |
| wake | DVDD first | ready_ns | 479.33 | wake_ready, at most 500 ns | pass |
| wake | DVDD first | lp_settle_ns | 348.02 | wake_settle, at most 500 ns | pass |
| wake | DVDD first | lp_at_ready_pct | 0.037618 | lp_at_ready, at most 1 % | pass |
| wake | DVDD first | bias_settle_ns, bias_at_release_pct, bias_tau_ns | 190.75, 0.26726, 25.333 | none | - |

READY stays low with a supply absent. Its highest level before EN is 0.18 V in both orders, and in both it is the READY buffer's output while DVDD itself has reached only 0.28 V of its ramp (at 2.33 us with AVDD first, at 0.33 us with DVDD first). With EN low the AVDD current is 3.0 nA (AVDD first) and 7.4 nA (DVDD first) from 4 to 5 us, 13.7 nA while DVDD is absent, and at most 68 nA in the 0.16 us after the last ramp, all against the 1 uA of the pd row. The wake figures stay within their rows in both orders and differ by less than 0.01 ns between them. With fixed supplies the same bench gives ready_ns 479.33, lp_settle_ns 344.02, lp_at_ready_pct 0.033117, bias_settle_ns 190.3, bias_at_release_pct 0.2669 and bias_tau_ns 25.333, so the ramps move LP settling by 4 ns.

While AVDD ramps, the outputs of the three level shifters follow it part of the way before their latches take their power-up state. In the AVDD-first hand run, ENH stays above 0.3 V from 0.240 to 0.508 us (AVDD from 0.46 to 1.35 V) and peaks at 0.91 V with AVDD at 1.22 V. BOOSTH peaks at 0.91 V and HOLDL at 0.92 V in the same window, and the ENH of the LP load section reaches 1.02 V. The core draws up to 34 uA from AVDD meanwhile, and ENH is back below 0.3 V once AVDD passes 1.35 V. In the DVDD-first order ENH peaks at 0.61 V with AVDD at 0.80 V, and the AVDD current at 8.1 uA. The end of that blip was not measured. No row covers these levels, and Level shifter crossings reads the outputs only after the ramp.

## Runs beyond the requirements

One more wake run, from the scratch deck wake_en_early.sp, raises EN at 1.5 us, when DVDD has been up for 0.4 us and AVDD starts only at 2.1 us. It was not asked for and no row states this case, so the rows below are read only for comparison.

| Figure | Value | Row, limit | Result |
|---|---|---|---|
| ready_no_avdd_v (highest READY, 0 to 2.1 us) | 0.17650 at 0.330 us | none, low taken as below DVDD/2 (0.6 V) | low |
| enable_rb_no_avdd_v (lowest ENABLE_RB, 1.6 to 2.1 us) | 1.1999670 | none | reads enabled |
| hold_rb_no_avdd_v (lowest HOLD_RB, 1.6 to 2.1 us) | 1.1977790 | none | reads holding |
| READY rising | 2.3304 us, AVDD at about 0.76 V | none | - |
| ready_after_avdd_up_ns | -769.56 | none | - |
| ready_ns | 830.33 | wake_ready, at most 500 ns | miss |
| lp_settle_ns | 1630.9 | wake_settle, at most 500 ns | miss |
| lp_at_ready_pct | 258.24 | lp_at_ready, at most 1 % | miss |
| bias_settle_ns, bias_at_release_pct, bias_tau_ns | 1486.9, 99.998, 29.783 | none | - |

READY stays low while AVDD is absent, but the sequencer walks through WAKE and PAUSE meanwhile. ENABLE_RB reads enabled because ENL is low without AVDD, and HOLD_RB reads holding. In SETTLE the sequencer waits only for HOLD_RB to fall, and its count has long run out. READY rises 230 ns into the AVDD ramp, 770 ns before AVDD is up. LP is then 258 % of its step away from its final value, and it settles 1.63 us after EN, right after the AVDD ramp ends. READY is therefore not a safe sign that LP is valid when EN rises before AVDD is up.

## EN before AVDD, with OFF waiting for ENABLE_RB

After the sequencer was changed so that OFF waits for ENABLE_RB to read low, the case was run again
with benches/wake_en_early.sp, which is committed: DVDD up, EN rising at 101 ns, and AVDD, VMID, IN,
the 20 uA references and the load supplies ramped together from 0.3 to 1.3 us, typ, extracted core.
The command was `signoff sim CONFIG wake_en_early --corner typ --out build/signoff/en_early`, with
CONFIG a scratch copy of signoff/zapkhn.toml that lists only that bench (not committed).

| Figure | Value |
|---|---|
| ENABLE_RB low (OFF may leave) | 0.50 us, AVDD 0.66 V |
| READY | 1.01 us, AVDD 2.34 V |
| LP error at READY (lp_at_ready_pct) | 0.59 % |
| EN to LP within 1 % for good (lp_settle_ns) | 1227.7 ns |

READY now waits for AVDD to reach about 0.66 V and rises 0.3 us before the ramp ends, with LP within
its 1 % band at that moment. LP then leaves the band while AVDD still rises. Only this ramp was run.

The run was made with the RTL in which OFF waited for ENABLE_RB before WAKE. The present RTL leaves
OFF at once, runs three clocks of WAKE, finds that ENABLE_RB never read low and returns to OFF, where
it waits in the same way. The case has not been run again with it.

## Runs not made

- ddcc_i, loop, noise, thd, mc, pd and wake at the three conditions of the first table, which has only the shortest bench of each block.
- The DC sweep at any corner other than ss, or over a wider IN range.
- The power-up order runs at corners other than typ, with other ramp lengths or delays, with EN high before DVDD or before AVDD in the AVDD-first order, or with VMID, IBIAS and IN present before AVDD.
- Mismatch samples at any of these conditions.
- The project sign-off (`signoff run`) on these decks. The level shifter's crossings are in Level shifter crossings and were not redone.
