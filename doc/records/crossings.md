# Filter crossings

The filter was run with `signoff sim` (ngspice 45, the corner models of ihp-sg13g2) at conditions
between and beyond the five corners of signoff/zapkhn.toml. The blocks were run at crossings of
transistors, passives, supply and temperature, and the whole macro with its supplies ramped in
either order or with EN raised before AVDD. Each run was made once, outside CI, in a scratch copy of
the repository. Each section says which circuit it ran on and which netlists were extracted. No
figure comes from the Verilog-A model.

## Power-up order and EN before AVDD, drawn macro

These runs were made at commit 87ca190 on the drawn macro. signoff extracted the macro zapkhn
from build/layout/zapkhn.gds, made by `make all layout` at that commit, so the core, the three level
shifters and the readback gates were simulated from the extracted layout with wiring capacitance
only. The bench drivers (sg13g2_buf_1, sg13g2_buf_2 and sg13g2_inv_2) were extracted from the kit's
layout in the same way, and the sequencer RTL of the same commit runs in d_cosim. IBIAS is fed by
the PMOS mirror of benches/reference.sp. Every run is at typ (tt, 3.3 V, 27 C, typ passives, DVDD
1.2 V).

### How the runs were made

The scratch copy held the tracked files of 87ca190 and the build/layout and build/rtl of that
commit. Its configuration signoff/crossings.toml, which is not committed, is signoff/zapkhn.toml
with five more benches, each with minutes = 120 and no post. wake_en_early is
benches/wake_en_early.sp as committed. pd_avdd_first, pd_dvdd_first, wake_avdd_first and
wake_dvdd_first run scratch decks made from the benches of this commit:

| Deck | Made from | Change |
|---|---|---|
| fixture_ramp.sp | benches/fixture.sp | AVDD and DVDD are PWL ramps of length `ramp` that start at `ta` (AVDD) and `td` (DVDD). VMID, the bench supply of the reference mirrors' diode legs and the AVDD of the load sections ramp with AVDD, and the DVDD of the load sections with DVDD. |
| pd_avdd_first.sp, pd_dvdd_first.sp | benches/pd.sp | fixture_ramp.sp in place of fixture.sp, the drivers of drive_off.sp written out with their high level ramped with DVDD, IN ramped with AVDD to 1.75 V, EN low throughout, tran to 5 us, the measures below and a wrdata file of the supplies, the AVDD current and the shifter outputs. |
| wake_avdd_first.sp, wake_dvdd_first.sp | benches/wake.sp | fixture_ramp.sp, IN ramped with AVDD, one EN rise at 3.311 us, tran to 4.8 us, the measures below, and the supplies, ENH and HOLDL added to wake.txt. |

Every ramp is 1 us long. In the AVDD-first decks `ta` is 0.1 us and `td` 2.1 us, and in the
DVDD-first decks the two are swapped, so both supplies are up at 3.1 us. The clock, the reset
release at 41 ns and EN come from 1.2 V sources through 50 ohm and sg13g2_buf_2 drivers on DVDD, so
they reach the sequencer only as DVDD rises. The bridges, the d_cosim model and the sg13g2_inv_2
that restores HOLD are those of benches/wake.sp. EN rises at 3.311 us, 1 ns after a clock edge and
0.211 us after both supplies are up, and stays high, so each wake deck holds one wake.

| Item | Directory | Command |
|---|---|---|
| AVDD first, pd | scratch | `signoff sim signoff/crossings.toml pd_avdd_first --corner typ -j 1 --out build/signoff/avdd_first_pd` |
| AVDD first, wake | scratch | `signoff sim signoff/crossings.toml wake_avdd_first --corner typ -j 1 --out build/signoff/avdd_first_wake` |
| DVDD first, pd | scratch | `signoff sim signoff/crossings.toml pd_dvdd_first --corner typ -j 1 --out build/signoff/dvdd_first_pd` |
| DVDD first, wake | scratch | `signoff sim signoff/crossings.toml wake_dvdd_first --corner typ -j 1 --out build/signoff/dvdd_first_wake` |
| EN before AVDD | scratch | `signoff sim signoff/crossings.toml wake_en_early --corner typ -j 1 --out build/signoff/en_early` |
| Fixed supplies, for comparison | project | `signoff sim signoff/zapkhn.toml wake --corner typ -j 1 --out build/signoff/crossings.wake_typ` |
| Wake figures of a one-wake record | scratch | `PYTHONPATH=. python3 tools/one_wake.py RUN` on the run folders of wake_avdd_first, wake_dvdd_first and wake_en_early |
| Shifter levels and AVDD current during the ramps | scratch | `python3 tools/powerup.py RUN/pd.txt 3.1e-6` (pd) and `python3 tools/powerup.py RUN/wake.txt 3.311e-6` (wake) |
| Latch nodes during the AVDD ramp | scratch | `ngspice -b run.sp` in a copy of the pd_avdd_first run folder with its .spiceinit (SPICE_USERINIT_DIR and PDK set as signoff sets them), tran cut to 0.7 us and the two latch nodes of the ENABLE shifter written out |

At most three runs went at a time. The pd runs took 1.4 and 1.5 min, the ramped wake runs 15 and
17 min, wake_en_early 9 min and the fixed-supply wake 7 min, wall time with extraction.

`python3 -m zapkhn.post wake` stops on each one-wake record with "two wakes expected, the record
holds 1", because it reads the two wakes of benches/wake.sp. tools/one_wake.py (scratch, not
committed) therefore runs the post's own operating-point check and then measure.wake_spans,
measure.wake and measure.bias_settle on the single wake. tools/powerup.py reads each peak, the
AVDD and DVDD levels at that moment and the span above 0.3 V from the 2 ns samples of the wrdata
files.

No run log holds "Transient op started". The five runs of the scratch configuration start with
AVDD at 0 V (the ramp decks with DVDD at 0 V as well), and their operating points converged by Newton
without gmin or source stepping. At that point the ideal 20 uA sink of each reference mirror pulls
its diode gate to -1.03 V, since the mirror's bench supply is still at 0 V. The fixed-supply wake
reported a singular matrix at node xdut.net_90_73_115_565 and converged by dynamic gmin stepping.

### Power-up order

avdd_alone_ua and dvdd_alone_ua are the AVDD and DVDD currents averaged from 1.6 to 2.1 us, when one
supply is up and the other has not started. avdd_ua and dvdd_ua are averaged from 4 to 5 us with both
supplies up and EN low. avdd_off_ua is the AVDD current from 3.15 to 3.31 us, just before EN rises.
avdd_peak_ua is the largest AVDD current of the pd record. enh_max_v is the highest level of ENH (the
ENABLE shifter's output into the core) in the pd record, where EN is low throughout, and
enh_before_en_v and ready_before_en_v are the highest ENH and READY before EN rises in the wake
record. A current row is judged at typ here, though the row itself names ff.

| Deck | Order | Figure | Value | Row, limit | Result |
|---|---|---|---|---|---|
| pd | AVDD first | avdd_ua | 2.9491e-05 | pd_current (ff row), at most 1.0 uA | pass |
| pd | AVDD first | avdd_alone_ua (DVDD absent) | 0.00039347 | pd_current (ff row), at most 1.0 uA | pass |
| pd | AVDD first | dvdd_alone_ua (DVDD absent) | -0.0018887 | none | - |
| pd | AVDD first | dvdd_ua | 0.00057033 | none | - |
| pd | AVDD first | avdd_peak_ua | 207.27 at 0.535 us | none | - |
| pd | AVDD first | enh_max_v | 1.2340 at 0.495 us | none | - |
| pd | DVDD first | avdd_ua | 2.9673e-05 | pd_current (ff row), at most 1.0 uA | pass |
| pd | DVDD first | avdd_alone_ua (AVDD absent) | -4.6141e-06 | none | - |
| pd | DVDD first | dvdd_alone_ua | 0.00056409 | none | - |
| pd | DVDD first | dvdd_ua | 0.00057033 | none | - |
| pd | DVDD first | avdd_peak_ua | 49.565 at 2.395 us | none | - |
| pd | DVDD first | enh_max_v | 0.33273 at 2.361 us | none | - |
| wake | AVDD first | ready_before_en_v | 0.17459 at 2.337 us | none, low taken as below DVDD/2 (0.6 V) | low |
| wake | AVDD first | enh_before_en_v | 1.2351 at 0.495 us | none | - |
| wake | AVDD first | avdd_alone_ua (DVDD absent) | 0.00035683 | pd_current (ff row), at most 1.0 uA | pass |
| wake | AVDD first | avdd_off_ua | 2.9609e-05 | pd_current (ff row), at most 1.0 uA | pass |
| wake | AVDD first | ready_ns | 459.33 | wake_ready, at most 500 ns | pass |
| wake | AVDD first | lp_settle_ns | 351.36 | wake_settle, at most 500 ns | pass |
| wake | AVDD first | lp_at_ready_pct | 0.00080833 | lp_at_ready, at most 1 % | pass |
| wake | AVDD first | bias_settle_ns, bias_at_release_pct, bias_tau_ns | 77.099, 0.17699, 34.219 | none | - |
| wake | DVDD first | ready_before_en_v | 0.17459 at 0.337 us | none, low taken as below DVDD/2 (0.6 V) | low |
| wake | DVDD first | enh_before_en_v | 0.33285 at 2.361 us | none | - |
| wake | DVDD first | avdd_alone_ua (AVDD absent) | -4.6156e-06 | none | - |
| wake | DVDD first | avdd_off_ua | -6.7330e-05 | pd_current (ff row), at most 1.0 uA | negative, not judged |
| wake | DVDD first | ready_ns | 459.33 | wake_ready, at most 500 ns | pass |
| wake | DVDD first | lp_settle_ns | 351.36 | wake_settle, at most 500 ns | pass |
| wake | DVDD first | lp_at_ready_pct | 0.00080833 | lp_at_ready, at most 1 % | pass |
| wake | DVDD first | bias_settle_ns, bias_at_release_pct, bias_tau_ns | 77.099, 0.17699, 34.217 | none | - |
| wake | fixed supplies | ready_ns, lp_settle_ns, lp_at_ready_pct | 459.33, 351.36, 0.00080864 | wake_ready, wake_settle, lp_at_ready | pass |
| wake | fixed supplies | bias_settle_ns, bias_at_release_pct, bias_tau_ns | 77.096, 0.17682, 34.332 | none | - |

With EN low and both supplies up, the macro draws 0.03 nA from AVDD in either order, and 0.39 nA
while DVDD is absent. avdd_off_ua of the DVDD-first wake is negative because its window begins 50 ns
after the AVDD ramp ends, while the macro's nodes still return charge to AVDD (-0.29 nA averaged
from 3.15 to 3.2 us). From 3.25 us on it reads 3.4e-05 uA, close to the 3.0e-05 uA of the other
order. After both ramps every shifter stands in its OFF state in both orders (ENH 0 V, ENL and
HOLDH at 3.3 V, ENABLE_RB low and HOLD_RB high at 5 us).

READY stays low with a supply absent. Its highest level before EN is 0.17 V in both orders, and in
both it is the READY driver's output while DVDD itself is at 0.28 V of its ramp. In both orders
ready_ns and lp_settle_ns agree with the fixed-supply bench to 0.001 ns, bias_settle_ns to 0.003 ns
and bias_tau_ns to 0.12 ns, so the power-up order does not reach the wake once both supplies are up.

### Shifter outputs during the ramps

| Order | Output | Peak (V) | At (us) | AVDD at the peak (V) | Above 0.3 V (us) | AVDD over that span (V) |
|---|---|---|---|---|---|---|
| AVDD first | ENH | 1.234 | 0.495 | 1.30 | 0.339 to 0.531 | 0.79 to 1.42 |
| AVDD first | BOOSTH | 1.173 | 0.481 | 1.26 | 0.347 to 0.519 | 0.82 to 1.38 |
| AVDD first | HOLDL | 1.193 | 0.481 | 1.26 | 0.339 to 0.519 | 0.79 to 1.38 |
| AVDD first | ENH of the LP load section | 1.251 | 0.499 | 1.32 | 0.339 to 0.533 | 0.79 to 1.43 |
| DVDD first | ENH | 0.333 | 2.361 | 0.86 | 2.333 to 2.369 | 0.77 to 0.89 |
| DVDD first | BOOSTH | 0.390 | 2.359 | 0.85 | 2.297 to 2.369 | 0.65 to 0.89 |
| DVDD first | HOLDL | 0.580 | 2.359 | 0.85 | 2.271 to 2.375 | 0.56 to 0.91 |

With AVDD first, ENH, BOOSTH and HOLDL follow AVDD to 93 to 95 % of its level and return below 0.3 V
only once AVDD passes 1.38 to 1.42 V. While DVDD is absent both pull-downs of each shifter are off,
and in the hand run both latch nodes of the ENABLE shifter rose together through the weak pull-ups
(out_latch 0.61 V and outb_latch 0.59 V at AVDD 1.26 V, out_latch the higher of the two up to
0.49 us). Both output inverters then pass part of AVDD, so ENH and ENL are high at once (1.23 V and
1.05 V at AVDD 1.32 V). The keeper decides the latch only when outb_latch reaches its threshold, and
the latch flips to OFF between 0.52 and 0.55 us. Meanwhile the AVDD current rises from the 7.8 uA
that charges the macro's capacitance during the ramp to about 80 uA, and peaks at 207 uA (210 uA in
the hand run at a 1 ns step) during the flip at 0.535 us, with AVDD at 1.44 V. How that current
divides between the shifters' output stages and the core, which sees ENABLE and BOOST asserted, was
not traced. With DVDD first the pull-downs hold each latch from the start, and the outputs rise to
0.33 to 0.58 V before the pull-ups take over, with an AVDD peak of 50 uA.

On the earlier circuit, with the shifters from their schematic, ENH peaked at 0.91 V with AVDD at
1.22 V and the AVDD current at 34 uA in the AVDD-first order. On the drawn macro the outputs rise
later but higher, the latches flip at a higher AVDD (1.42 against 1.35 V for ENH), and the current
peak is six times as large. No row covers these levels, and Level shifter crossings reads the outputs
only after the ramp.

### EN before AVDD

benches/wake_en_early.sp holds DVDD up, raises EN at 101 ns and ramps AVDD, VMID, IN, the mirrors'
bench supply and the load supplies together from 0.3 to 1.3 us. No row states this case, so the
rows are read only for comparison.

| Figure | Value |
|---|---|
| First WAKE, with AVDD at 0 V (BOOST high) | 0.150 to 0.231 us |
| ENABLE_RB low (OFF may leave) | 0.512 us, AVDD 0.70 V |
| Second WAKE (BOOST high) | 0.570 to 0.671 us |
| HOLD released | 0.790 us |
| READY | 0.990 us, AVDD 2.28 V |
| ready_ns | 889.33 |
| LP error at READY (lp_at_ready_pct) | 23.670 % |
| EN to LP within 1 % for good (lp_settle_ns) | 1259.8 ns |

The sequencer runs as the RTL intends. Its first WAKE finds no ENABLE_RB low and returns to OFF,
which waits until ENABLE_RB falls with AVDD at 0.70 V and then runs WAKE, PAUSE and SETTLE.
READY still rises 0.31 us before the ramp ends. LP is then 23.7 % of its step from its final value,
because IN and VMID still ramp with AVDD in this deck, so the 100 mV step that LP follows is itself
still growing. LP stands at -116 mV at the end of the ramp, against -99.5 mV final, and is within 1 %
for good 60 ns later. The rule that EN stays low until both supplies are up therefore stands.

### Runs not made

- The power-up order and EN-before-AVDD runs at corners other than typ, with other ramp lengths or
  delays, with EN high before DVDD or before AVDD in the AVDD-first order, or with VMID, IBIAS and IN
  present before AVDD.
- The scratch deck of the earlier circuit that raised EN at 1.5 us with DVDD first (Runs beyond the
  requirements, below).
- A split of the AVDD current peak of the AVDD-first order between the shifters and the core.
- Mismatch samples, and the project sign-off (`signoff run`) on these decks.
- The blocks at the crossings and the DC sweep of the sections below, which were not run on the
  drawn macro.

## Degenerated follower

These runs were made in a scratch copy of commit 062369d. The core and the ddcc were simulated from
the netlists that signoff extracts from build/layout/core.gds and build/layout/ddcc.gds, with wiring
capacitance only, and the level shifters, the readback gates and the drivers from their schematics.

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

The EN-before-AVDD run was made on this circuit, with the level shifters from their schematic, and
is kept as history. The drawn macro's run is under Power-up order and EN before AVDD, drawn macro.
EN before AVDD, typ (DVDD up, EN rising at 101 ns, AVDD and the supplies that follow it ramped from 0.3
to 1.3 us): ENABLE_RB read low at 0.51 us with AVDD at 0.68 V, and READY rose at 0.97 us with AVDD at
2.21 V, LP then 19.5 % of its step from its final value; LP was within 1 % for good 1.26 us after EN.
With the faster bias of this circuit the sequence runs through before AVDD is up, so READY is no sign
that LP is valid when EN rises before AVDD, as the datasheet's rule on EN says.

The sections below come from the earlier circuit and its sequencer. Their power-up order and
EN-before-AVDD runs were made again on the drawn macro (Power-up order and EN before AVDD, drawn
macro), and the others were not run again.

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

These runs were made on the earlier circuit, with the level shifters from their schematic, and are
kept as history.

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

This run was made on the earlier circuit and was not made again.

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

This run was made on an earlier circuit and RTL, and is kept as history.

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
it waits in the same way. The case was run again with it on the drawn macro (Power-up order and EN
before AVDD, drawn macro).

## Runs not made

- ddcc_i, loop, noise, thd, mc, pd and wake at the three conditions of the first table, which has only the shortest bench of each block.
- The DC sweep at any corner other than ss, or over a wider IN range.
- The power-up order runs at corners other than typ, with other ramp lengths or delays, with EN high before DVDD or before AVDD in the AVDD-first order, or with VMID, IBIAS and IN present before AVDD.
- Mismatch samples at any of these conditions.
- The project sign-off (`signoff run`) on these decks. The level shifter's crossings are in Level shifter crossings and were not redone.
