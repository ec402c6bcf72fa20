Plan review
===========

The architecture of zapkhn was reviewed before design by reviewers who had no part in it, working
concrete cases through the plan. A second review of the plan added case S1. The change of the
sequencer that makes OFF wait for ENABLE_RB was reviewed the same way, with Icarus runs of the RTL and
of the flow's final netlist with plain readback delays D, and added cases T1 to T4. The review of the
drawn core and of the follower amendment added cases S10 to S19, and the review of the signed-off
circuit with the amendment for the drawn macro added cases S20 to S27. Case S28 was found later in the
measurement of the response row. Every finding below held and was accepted. The last column names
the test or run that covers it, and says plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The Z copies carry the X-node capacitive current, so alpha(s) = 1 + s R C_X. With 5 kohm and
       0.4 pF the BP centre fell to 10.5 MHz with Q 0.66 and HP was 1.4 dB low at 45 MHz.
     - serious
     - R is 2.5 kohm, C1 and C2 are predistorted for the alpha lead and the beta lag.
     - ddcc_i measures alpha(s) and C_X, and zapkhn.handcalc prints them beside the hand
       calculation. Rows f0_typ, bp_q and response of the ac bench.
   * - R2
     - With matched Z copies the open-loop X pole (R C_X) kept a 350 MHz follower out of reach, and
       short copies failed the offset row.
     - serious
     - R of 2.5 kohm, follower budget derived from the X pole, copies specified by length.
     - loop bench (row loop_pm), ac rows at every corner, mc bench (row lp_offset).
   * - R3
     - The cutoff budget took the LP -3 dB frequency as f0. With Q from 0.64 to 0.80, ff reached
       15.3 MHz and ss 7.9 MHz.
     - serious
     - Cutoff budgeted from the full D(s), Q held near 0.707 at the corners.
     - Rows lp_cutoff and bp_q at every corner, with the two crossings of transistors against
       passives as the corners ss_hot and ff_cold. The other crossings are in
       doc/records/crossings.md.
   * - R4
     - A scalar model read 12.4 MHz where the transistors gave 10.1 to 11.8 MHz.
     - serious
     - The model carries beta poles, alpha with its C_X zero, C_Y and C_X.
     - Row model_cutoff of the model bench at every corner, against the extracted core
       (doc/records/model.md), and the pytest cases of zapkhn/fit.py on a response of known terms,
       a swapped sign and garbled sweeps.
   * - R5
     - 50 um2 input devices used the whole offset allowance.
     - moderate
     - Input devices of at least 65 um2 (65 um2 drawn), mirror loads of at least 50 um2 (67 um2).
     - mc bench, row lp_offset, 30 samples.
   * - R6
     - A level shifter sized at ss 3.0 V does not flip at ss or sf, -40 C, DVDD 1.08 V and
       AVDD 3.6 V, and READY still rose.
     - serious
     - Pull-down at least twice the pull-up at that crossing, READY gated by the readbacks.
     - benches/lshift.sp at the crossings, recorded in doc/records/lshift_crossings.md, the
       stuck-readback run of tests/test_seq_cosim.py, and the four stuck-readback cases of the
       sequencer bench (row seq_bench), which found ENABLE_RB stuck high unseen until OFF was made
       to wait for it. The wake rows.
   * - R7
     - EN falling at 100.5 ns and rising at 119.9 ns released the state register's clear inside its
       recovery window.
     - moderate
     - EN is a reset with asynchronous assertion and synchronous release.
     - The sequencer bench (row seq_bench) with EN low pulses of 1, 10 and 19.9 ns ending 0.1 ns
       before an edge in every state, and RST_N low in every state, and the flow's recovery and
       removal slack on the clears from run_n (rows flow_slack_slow and flow_slack_fast).
   * - R8
     - The supply power-up order was undefined, so READY could rise with AVDD absent and a BOOST
       latch could power up active.
     - moderate
     - Boost devices in series with ENABLE devices, every latch skewed toward OFF, READY needs the
       readback, EN low until both supplies are up.
     - benches/lshift_powerup.sp at 60 crossings (recorded), and the pd and wake runs in both
       power-up orders at typ (doc/records/crossings.md). With EN raised before AVDD, READY still
       rises before AVDD is up, because ENABLE_RB reads enabled without AVDD; this stays open in
       signoff/pending until an AVDD detector is reviewed and built.
       On the drawn macro the shifters' outputs follow an AVDD ramp to about 1.2 V while DVDD is
       absent, before the keepers take the latches to OFF (signoff/pending, shifter-powerup).
   * - R9
     - At ss and -40 C the input pairs switch fully inside the signal range.
     - moderate
     - Linear range VMID +- 0.2 V, pair overdrive chosen from the swing.
     - thd bench (stretch row lp_thd), the DC sweep of IN over VMID +- 0.3 V at ss -40 C
       (doc/records/crossings.md) and the THD sweep of ``make sweep-thd``.
   * - R10
     - SETTLE_CYCLES of 8 let READY rise 36 ns before LP settled at the row limits.
     - moderate
     - SETTLE_CYCLES is 10, and the wake bench prints the LP error when READY rises.
     - wake bench, rows wake_ready, wake_settle and lp_at_ready (the project's own, at most 1 %).
   * - S1
     - The model has no HOLD clamp or wake delay. After 500 ns with EN low the circuit holds LP at
       VMID and restarts from zero state 160 to 190 ns after EN rises, while the model lets LP
       drift through R_Z and resumes at once, so every on/off record starts wrong.
     - serious
     - The model gets smooth clamp conductances from BP and LP to VMID, released after the
       sequencer's delay by a continuous EN-driven state, and one off/on transient is compared with
       the transistors.
     - model/zapkhn.va carries both, and the model_wake bench runs the same wake as the
       transistors at every corner; one off/on transient of each is compared in
       doc/records/model.md.
   * - S2
     - The follower lag exceeds the alpha lead: at typ beta lags 6.4 deg at f0 against a 2.7 deg
       lead, the X loop crosses near 97 MHz with 46 deg, Q reads 0.782 against a passive 0.655, and
       the BP skirt stands 1.8 dB above the ideal biquad of the measured f0 and Q.
     - serious
     - A larger compensation cap and an rppd in series with C1 and with C2 for a lead of omega r C.
       Pairing Y1 with the X sense removed most of the BP skirt error but let the filter hold in a
       wrong state at ff_cold, so the first pairing stays. The spread of the lag with temperature
       (crossover 59 to 115 MHz) was not closed after six recorded attempts, and the follower was
       redesigned (S10).
     - ac rows response, bp_q, lp_cutoff and loop bench row loop_pm at every corner, on the
       extracted core. Attempts in doc/records/follower_attempts.md.
   * - S3
     - BOOST and HOLD end on one edge, so LP takes about -0.4 V and +0.25 V and is 2.99 % from final
       when READY rises at ff.
     - serious
     - PAUSE state with BOOST off and HOLD on, six clocks since S6.
     - wake bench at every corner, rows wake_ready, wake_settle and lp_at_ready.
   * - S4
     - At ff_cold the whole-circuit operating point fails, so ac and iq print nothing.
     - serious
     - The load DDCCs wired as integrators were replaced by whole second sections, as the
       specification asks, and the fixture's own supply parameters, which overrode every corner's,
       were removed. The operating point then converges by gmin stepping at ff_cold. No bench or
       configuration asks for the transient fallback any more (S21).
     - every bench printing its figures at ff_cold in the whole sign-off run.
   * - S5
     - ``make handcalc`` ended in ``|| true``, so a failed simulation passed.
     - moderate
     - The target fails with the simulation.
     - the target itself.
   * - S6
     - Two PAUSE clocks are shorter than the bias tail (a time constant of 41 ns or more).
     - serious
     - The boosts of VBP and VBN add a diode and a copy at four times the line's current and at its
       own density, with their switches away from the lines, so each line lands near its final level
       when BOOST ends, and the tail line has a diode of its own at 100 uA (S19). WAKE of four clocks
       and PAUSE of six (120 ns) covered five time constants of the slowest line at every corner in
       the extracted runs of attempt 11 (at most 23.6 ns). On the drawn macro, with the reference
       opened in OFF, the longest is 35.2 ns at typ, so five fit only at ss and ss_hot, while every line
       is within 0.34 % when the clamps open and LP within 0.011 % at READY (CI run of commit acc1843,
       signoff/pending, follower-budget).
     - wake bench at every corner (figures bias_settle_ns, bias_at_release_pct, bias_tau_ns).
   * - S7
     - The cutoff window is not centred, and lag drift breaks it at ss_hot.
     - serious
     - Typical cutoff near 11.0 MHz, and the degenerated follower (S10) holds the cutoff within 8.98
       to 13.90 MHz over the five corners on the extracted macro (CI run of commit acc1843).
     - lp_cutoff at ss_hot and ff_cold, on the extracted core.
   * - S8
     - SETTLE is counted from the HOLD edge, not from the clamps opening.
     - moderate
     - SETTLE of ten clocks covers the HOLD shifter's delay and 186 ns of settling at the row limits;
       with WAKE 4 and PAUSE 6, EN to READY is 460.2 ns at the worst EN phase in the sequencer bench.
     - wake bench at every corner, row lp_at_ready.
   * - S9
     - The loop bench must still open the loop in the extracted ddcc.
     - minor
     - X and XS are separate pins of the drawn ddcc, strapped in the core.
     - loop bench on the extracted ddcc (row loop_pm).
   * - S10
     - The follower's crossover did not follow f0: 96.5 MHz at ff_cold and 56.7 MHz at ss_hot while f0
       rose from 9.2 to 14.0 MHz, so the net lag of each integrator spread from 2.5 to 9.7 deg and
       lp_cutoff, response and loop_pm missed.
     - serious
     - Both pairs degenerated by rppd between split tails (gm Rs/2 3.6 at typ), a grounded cap_cmim
       at node a, an X stage and Z copies with rppd in their sources (gm Ro 2 to 3), the floating
       class-AB PMOS in its own well, BP and LP at the capacitor plates. The crossover now holds at
       64 to 68 MHz, but node a is mostly MOS capacitance, so it does not rise with f0: each
       integrator's phase lies -1.7 to +1.3 deg about typ against +-1 deg, and f_u / f0 is 4.6 to
       7.2 against 10 to 12 (signoff/pending, follower-phase). Every row it serves is met.
     - ddcc_i (integrator1_deg, integrator2_deg at the corner's f0) and loop (unity1_mhz,
       unity2_mhz) at five corners on the extracted ddcc; rows lp_cutoff, bp_q, response and loop_pm
       at five corners on the extracted core; attempts 7 to 11 in doc/records/follower_attempts.md.
   * - S11
     - IN coupled into the BP node through the Y2 gate on the shared tail, so the LP cutoff sat at
       0.85 of the BP centre frequency at typ.
     - serious
     - Split degenerated sources, so each source follows its own gate. At typ the LP cutoff is
       11.00 MHz against a BP centre of 10.93 MHz and Q 0.737 on the extracted macro, 3.2 % below the
       11.37 MHz of the ideal biquad of those figures, against the 3 % asked for (signoff/pending,
       follower-budget).
     - ac bench at typ (lp_f3db_mhz against bp_f0_mhz and bp_q) and the response row.
   * - S12
     - In a fresh clone, ``make sim CORNER=typ`` stopped with "layout of core: there is no file
       build/layout/core.gds", because sim, wake, mc and handcalc built only ``all`` while
       signoff/zapkhn.toml simulates the drawn ddcc and core.
     - moderate
     - The GDS files and the LEF are make targets of layout/core.py and the netlists in spice/, and
       every target that simulates a drawn cell depends on them, so the layout is drawn at most once in a
       make run and only when it is missing or out of date. layout/core.py now exits with status 1
       when it stops with a message, which KLayout had reported as success.
     - The README's commands, run once on fresh clones outside CI. ``make sim CORNER=typ`` drew the
       layout and ran ac, noise and thd, then ended with status 1 on the rows that the typical
       corner misses. ``make wake CORNER=typ`` drew it and passed. ``make mc SEED=1`` drew it and
       stopped on one sample whose operating point failed (design notes).
   * - S13
     - layout/rules.py measured LU.b and the wide-line spacing only in ``make drc``, which
       ``make test`` does not run, so a substrate tie moved 25 um away in the core script would land.
     - moderate
     - ``make rules`` runs the script on every drawn GDS (ddcc, bias, lshift, core and zapkhn) and
       fails on a violation or a missing or unreadable file. ``make test`` and ``make drc`` run it.
     - ``make test`` in CI. Outside CI the target failed, as it must, on a copy of layout/core.py
       with the row ties moved 25 um down (LU.b 42.4 um, six violations in ddcc), on a missing
       core.gds and on a truncated one.
   * - S14
     - The ac bench of signoff/zapkhn_core.toml instantiated zapkhn, whose level shifters have no
       layout, so signoff held lp_cutoff to the schematic and the drawn core's one row had no
       extracted verdict.
     - moderate
     - benches/ac_core.sp holds the core alone, its control pins tied to their ON levels through
       1 kohm, and LP, BP and HP each drive the IN pin of a second section built from a core with its
       own supply and IBIAS, so the run simulates the extracted core and nothing schematic.
     - Row lp_cutoff of signoff/zapkhn_core.toml at five corners on the extracted core, met at every
       corner since the degenerated follower (S10). The layout fault c2_unit_left_out is caught by
       LVS of the core.
   * - S15
     - Miller compensation gives each integrator a lead of omega0 R C_c through the Z copies, larger
       than the follower lag at the C_c that a fast crossover needs.
     - serious
     - No Miller capacitor: the dominant pole is a cap_cmim from node a to AVDD, and the only alpha
       lead is omega0 R C_X (2.7 to 3.4 deg on the extracted ddcc).
     - ddcc_i (alpha_deg and the integrator phases) and rows bp_q and lp_cutoff at five corners.
   * - S16
     - Degeneration multiplies every current error at the first stage's output by 1 + gm Rs/2, so a
       50 um2 mirror gives 2.25 mV where it gave 0.90 mV.
     - serious
     - The mirror carries 0.24 V of rppd, the tails 0.15 V, the class-AB sources 0.2 to 0.29 V, and
       the X devices and their copies 0.35 V, so each current is set more by rppd than by the
       devices. The 30-sample mismatch run on the extracted macro gives the absolute mean plus 3 sigma as
       18.8 mV (CI run of commit acc1843), which meets the specification's 20 mV but not the 15 mV of
       the budget (signoff/pending, follower-budget).
     - mc bench, row lp_offset, 30 samples; a second draw of 30 samples (`signoff sim ... mc
       --seed 1`, not used for sizing) gave 18.2 mV.
   * - S17
     - A +-15 % bound on f_u / f0 cannot be met, and is the wrong gate.
     - moderate
     - The gate is the phase of each integrator at f0, which the ddcc_i bench prints at every
       corner, with f_u / f0 reported beside it in the design notes' hand-calculation table.
     - ddcc_i and loop at five corners.
   * - S18
     - The output-pole rule cannot be met, and ss_hot becomes the least damped corner.
     - moderate
     - Margin budgeted from the X node's pole, the mirror's doublet and node c. On the extracted
       ddcc the least margin is 55.1 deg at ss_hot and the most 58.4 deg at ff (CI run of commit acc1843), against about 63 deg
       at typ in the budget (signoff/pending, follower-budget) and 45 deg in the row.
     - loop bench, row loop_pm at five corners on the extracted ddcc.
   * - S19
     - Tails sized for matching load VBN with several picofarads and stretch PAUSE.
     - moderate
     - The tail line has its own diode at 100 uA (0.15 V of rppd, at the tails' density), and its boost
       adds a diode and a copy at four times that current. The bias lines' time constant after BOOST
       is 18.2 to 35.2 ns over the corners on the drawn macro (S6).
     - wake bench at five corners (ready_ns, lp_settle_ns, lp_at_ready_pct, bias_tau_ns).
   * - S20
     - In OFF the bias shunted the IBIAS pin to VSS, so a user's reference from AVDD kept drawing its
       20 uA in power-down, twenty times the limit, while the benches' ideal source to ground hid it.
     - serious
     - An 8/0.45 um hv PMOS gated by ENL in series with the pin opens it in OFF, and the reference
       diode behind it is pulled to VSS. The pin sits at 2.31 V at ss (0.69 V left to the source at
       3.0 V) in the ac bench of the CI run of commit acc1843, where pd_current reads 4.3 nA at ff.
     - Row pd_current at ff in signoff/zapkhn.toml and signoff/zapkhn_macro.toml, with the
       reference's output leg on the device's AVDD (S22); the iq bench prints the pin's voltage and
       the compliance left at every corner.
   * - S21
     - The wake rows started from an operating point that ngspice's transient fallback made up, with
       the sequencer's outputs at DVDD/2, LP 1.6 V below VMID and EN 71 ns later.
     - serious
     - d_cosim sets its outputs to zero at the operating point, so the cosim wrapper returns HOLD
       inverted and an sg13g2_inv_2 restores it, and every bridge output is low in OFF with RST_N low.
       Nodes that only leakage held in OFF are tied to a rail: the pair sources of each ddcc to AVDD
       and four bias nodes between two off devices to VSS. Gmin stepping then finds the OFF state.
       EN rises three clocks after RST_N, and a second wake follows 200 ns of OFF. The wake post
       fails a run whose log shows the transient fallback, and no bench or configuration asks for it.
     - wake bench at five corners (rows wake_ready, wake_settle and lp_at_ready, each the worse of
       the two wakes), whose logs show no transient operating point; the pytest cases of the wake
       post with a log that shows the fallback.
   * - S22
     - A reference mirror with its diode leg on the device's AVDD counts its own 20 uA in the pd
       bench, so pd_current would read about 20 uA.
     - serious
     - Every bench feeds IBIAS from a PMOS mirror whose diode leg and sink sit on a bench supply of
       their own, with the output leg on the AVDD of the section that it feeds.
     - Rows pd_current and active_current, both with the output leg counted.
   * - S23
     - A readback PMOS in an AVDD well would sit at a threshold above DVDD, so ENABLE_RB would never
       read high and READY would never rise.
     - serious
     - Each NWell of the drawn macro is on the supply of the PMOS sources in it: the lv inverters and
       the readback PMOS in DVDD wells, the latches and output inverters in AVDD wells.
     - LVS of lshift and zapkhn in signoff/zapkhn_macro.toml (bulk terminals compared) and the wake
       rows on the drawn macro.
   * - S24
     - A wake bench with a long OFF and a second wake would triple the longest run, a second copy in
       the macro's configuration would take CI to 40 to 45 minutes, and a fallback would still pass.
     - serious
     - The DC OFF point is the long-sleep state, so EN rises a few clocks after RST_N; the rewake
       runs in signoff/zapkhn.toml alone, and the macro's own row is pd_current at ff; a wake run
       that needed the fallback fails (S21).
     - The time of the whole CI run, 19 min 58 s on a clean clone of commit acc1843, and the wake logs.
   * - S25
     - The trim's off bits and sign switch pull f0_typ below 10.7 MHz at code 0.
     - serious
     - The fixed parts of C1 and C2 shrink by the code-0 residual measured on the extracted core.
     - Not built yet: the cutoff trim comes after the drawn macro, and signoff/pending lists it.
   * - S26
     - Q moves by more than +-2 % at the low end of the trim range, which a bench that runs only the
       chosen code and its neighbours never measures.
     - moderate
     - The trim bench runs codes -16 and +15 at typ as well.
     - Not built yet, with the cutoff trim (signoff/pending).
   * - S27
     - LVS of the top would find no core to compare if the macro's configuration listed only lshift,
       bias and zapkhn.
     - moderate
     - signoff/zapkhn_macro.toml lists ddcc, bias, lshift, core and zapkhn.
     - LVS of the five cells in signoff/zapkhn_macro.toml, and its layout fault (a cross-coupled gate
       of lshift on the wrong net) caught by LVS of lshift.
   * - S28
     - The response row read only the sweep's points, the last at 43.7 MHz, and missed the deviation
       that rises towards 45 MHz.
     - moderate
     - The deviation is interpolated to both band edges.
     - pytest case whose only deviation lies above 43.65 MHz.
   * - T1
     - OFF waits for ENABLE_RB to read low, so after an EN low pulse shorter than the ENABLE readback
       delay D the wake starts up to one clock late. With EN low for 1 ns in ON, EN to READY was
       484.0 ns at D = 5 ns, 498.8 ns at D = 19.8 ns and 519.2 ns at D = 20.2 ns, against 479.9 ns
       before the change. With D at or above one period less clock-to-Q and setup, WAKE also lasts
       four clocks on a clean wake, which the change did not cause.
     - serious
     - OFF leaves on the wake synchroniser alone. A flag, cleared with the state, records an
       ENABLE_RB low sampled since, and WAKE passes to PAUSE only with the flag set and ENABLE_RB
       high. A WAKE that ends without the flag returns to OFF, which then waits for ENABLE_RB low,
       so a readback stuck high still holds READY low. In Icarus runs with D from 0.5 to 19.8 ns,
       EN to READY is at most 479.9 ns at every pulse width, state and EN phase tried.
     - The sequencer bench (row seq_bench): EN low pulses of 1, 10 and 19.9 ns in every state with
       no late clock allowed, READY within 480 ns of the release in every case where it rises, and
       the ENABLE_RB stuck-high case, which expects three clocks of WAKE and then OFF. The bench
       has the model's readback delay of about 3 ns, and longer delays were run in Icarus only.
   * - T2
     - The ENABLE readback synchroniser reset to 0, the value that lets OFF advance, with as many
       flops as the wake synchroniser. If it left reset one edge later than the wake flops (0.3 ns
       of skew at RST_N release), ENABLE_RB stuck high still gave READY.
     - moderate
     - The ENABLE pair resets to 1, so only a low sampled after reset sets the flag that WAKE
       checks (T1).
     - The RST_N cases and the ENABLE_RB stuck-high case of the sequencer bench (row seq_bench).
       The skewed release itself was run only in the review's Icarus copies.
   * - T3
     - With the HOLD shifter stuck low, WAKE raises BOOST while the clamps are open, and stays there
       with BOOST high while EN is high. READY stays low.
     - moderate
     - Not fixed. The boost device is in series with an ENABLE device, so its current only drives
       the bias lines. Gating OFF on HOLD_RB as well brings back the delay of T1.
     - The HOLD_RB stuck-low case of the sequencer bench, which checks READY low and BOOST only with
       the sequencer's own HOLD high.
   * - T4
     - One sample of a readback is enough: ENABLE_RB stuck high with a 3 ns low glitch in OFF let
       the wake go on.
     - minor
     - Accepted. A glitch is not a stuck readback, and two or three samples in a row would add
       clocks to every wake.
     - None.
