# Design notes

Each note is a failure met during design, with its cause and its fix or its state. Figures come from
schematic simulations at typical (tt, 3.3 V, 27 C) unless a note says otherwise.

## X follower too slow with long output devices

The first ddcc had its X output devices and Z copies at L of 2 and 2.5 um for copy matching. The
follower loop crossed at 42 MHz, the loop gain of each follower lagged 12 degrees at 11.25 MHz, and
the filter came out with Q 0.98 instead of 0.707. The gates of the output devices and their copies
held most of the 0.6 pF at node A. The output devices went to L = 1 um, the input pairs to 200 uA a
pair, and the crossover rose above 100 MHz. The NMOS copies later went back to L = 2 um for offset
(see below), which a 150 fF cap_cmim at node A now balances.

## Floating class-AB devices loaded node A

With the floating class-AB pair at L = 0.45 um, node A saw 18 uS from the NMOS device alone, which
held the DC loop gain near 40, and the NMOS output gate had a pole near 200 MHz at 30 uA. Both
devices went to L = 0.6 um at about 60 uA each, from 120 uA of class-AB current.

## Loop gain read high with voltage injection alone

A series source between X and its sensing gate gave a phase margin of 67 degrees where Middlebrook's
double injection gives 37 degrees at the same bias. The sensing gate takes current from the probe at
100 MHz, comparable to the X node itself. The loop bench runs voltage and current injection for each
follower and combines them.

## Loop gain inside the filter

With the probes inside the whole filter, the integrator loops set the loop gain's phase near 180
degrees at 100 kHz, so the phase margin could not be read. The loop bench now holds each follower
with the load of its X node (R, its own sensing gate, wiring and, for U1, the HP load gate) and keeps
the Y inputs and Z at fixed levels.

## Q predistortion cannot fix the response row

The follower lag exceeds the alpha lead of the Z copies, so the damping term of D(s) falls and Q
rises. Lowering the C1/C2 ratio brings Q back, but the BP gain then follows Q/(w0 R1 C1) and the BP
response stands 1.1 to 1.8 dB above the ideal biquad of the measured f0 and Q. Q is trimmed to about
0.78 at typical, where the response error is 1.80 dB against the 1 dB row. The row stays open: the
follower lag at 11.25 MHz must come down, which needs a lower X-node capacitance or a faster loop.

## Offset from the copies and the mirror

The first mismatch run gave |mean| + 3 sigma of 23.2 mV against 20 mV. Runs of eight samples with the
mismatch of one device group at a time (the others set to mm_ok = 0) gave sigma of about 5 mV from the
Z copies, 3.5 mV from the PMOS mirror, 2.2 mV from the input pairs and 1.3 mV from the class-AB
current sources. The NMOS output devices and copies (4.8/1 um) went to 9.6/2 um and the mirror from
84/0.6 um to 56/1 um. The 30-sample run then gave 14.9 mV.

## Operating point of the whole circuit

With VMID fed through 10 ohm, the operating point of the whole bench failed at ss (gmin and source
stepping both failed, ngspice's transient fallback stopped with trouble at node vmid), while each part
alone converged. The first fixture loaded BP and HP with lone DDCCs wired as integrators (Z fed back to
Y2). They converged on their own, and the device under test converged by plain Newton without them, but
together they failed at every corner below typical. The fixture now loads LP, BP and HP each with the IN
pin of a whole second section, as the specification asks, and with the first pairing of the inputs the
operating point then converges by gmin stepping at every corner (23 s at ff_cold, 3.6 V).

Pairing Y1 with the X sense (see below) made the X output of a section drive the bootstrapped Y1 gate
of the section it loads. In decks run at ff_cold, 3.6 V, gmin and source stepping then failed with the
HP load section in place, and passed in 4 s with only the BP or the LP load, or with the first pairing.
In the sign-off runs of the ac and iq benches at ff_cold the transient fallback also stopped with
'timestep too small'. A transient with the supplies ramped over 5 us and held for 35 us more (optran 0
0 0 5n 40u 5u, a deck of the ac bench at ff_cold) ended in a wrong state: BP of the device at 0.58 V,
the BP nodes of two load sections at 0.51 V and 0.8 mV, and X2 of the device at 1.57 V where 2 VMID - BP
asks for 2.7 V. The levels fit a held state of that pairing: BP shares a pair with LP in U1 and with
VMID in U2, both pairs are fully switched when BP is far from them, the followers still close through
their Y1/XS pairs, and neither integrator is fed back. With Y1 and Y2 sharing a pair each follower
closes through its Y3/XS pair, and the ac and loop benches of the extracted core converge by gmin
stepping at every corner.
The first pairing is kept for that reason.

With the core extracted, the first whole sign-off run lost the wake figures at ss and ff_cold, where
gmin and source stepping of the powered-down state ran until the bench's 30 minutes were gone, and one
mismatch draw (seed 24), where stepping and the transient fallback after it both failed. For a time the
configuration set the transient fallback in 10 ns steps, and the mismatch bench in 5 ns steps. Since
the keepers on the boost islands, the OFF ties of the pair sources and bias nodes and the wake bench's
OFF levels (see the notes below), no bench or configuration asks for the fallback. In one run of each
bench at typ (wake also at ss) and in a 30-sample mismatch run at typ (`signoff sim signoff/zapkhn.toml
mc -j 3`, extracted macro, |mean| + 3 sigma 14.6 mV) every operating point came from gmin stepping.

## Corner supplies overridden by the fixture

benches/fixture.sp defined vdd = 3.3 and dvdd = 1.2 after the sign-off header. ngspice keeps the last
definition of a parameter, so every corner of the first whole circuit ran at 3.3 V and 1.2 V, with only
the models and the temperature of its corner. The two lines are gone, and each corner now runs at its
own supplies. The figures of the first circuit at ss and ff in the design review were taken at 3.3 V.

## Y1 paired with the Y2 input

With Y1 and Y2 sharing tail sa, BP stands 1.7 dB above the ideal biquad at 1 MHz, falling towards f0,
while LP sits 0.9 dB low near f0, and the LP cutoff reads 2 MHz below the BP centre (runs at typ of
`signoff sim signoff/zapkhn.toml ac`). The Y2 device's gate capacitance couples BP to a tail that follows
IN, so IN feeds the BP integrator directly. Pairing Y1 with XS and Y3 with Y2 keeps V_X = Y1 - Y2 + Y3,
turns the BP error into a uniform offset set by the lag and takes the response error at typ to 0.83 dB,
but fails the operating point at ff_cold (see above). The first pairing stays, and the response row
stays open.

## Follower lag and its spread with temperature

With IBIAS constant, the gm of the input pairs and of the output devices both fall with temperature,
and the follower's crossover goes with their product. In the loop bench it falls from 115 MHz at
ff_cold to 63 MHz at ss_hot with the final 380 fF compensation cap, while the X pole (R with C_X of
220 fF and the next section's Y1 gate) stays put. More compensation cap raises the margin at -40 C
but doubles the lag at 85 C, where the passives are also fastest, so f0 and Q rise together at ss_hot.

Each integrator now gets a phase lead from an rppd in series with its capacitor (2 by 0.7 um at C1, 2
by 1.1 um at C2), a lead of omega r C at f0. It centres the lag at typ: with Y1 paired with XS the ac
run at typ gave 0.83 dB of response error against 1.33 dB without leads. With the pairs of the final
circuit it gives 1.69 dB, where the first circuit, with no leads and a smaller compensation cap, gave
1.80 dB. It costs HP r1/R1 of gain above f0
and puts a zero at 1/(2 pi r2 C2) in LP, which reads 0.9 dB high at 44 MHz, where the ideal LP is
below the -20 dB floor of the response row. The lead tracks the passives and not the transistors, so
the spread of the lag over temperature remains.

Other levers tried in the scratch loop deck (U1 with R, its sense gate and a second ddcc's Y1 as load):
Miller compensation from node A to X, with or without an rppd in series, lost 10 to 30 degrees of
margin; R halved with output devices twice as wide gained 13 degrees at the same crossover but left the
spread unchanged; a PMOS in triode (gate at VSS) in place of the series rppd has an on-resistance that follows
about half of the spread over the five corners (a DC run of the device alone), and was tried in the
filter with the first pairing only; a twice wider Y pair or twice the tail current raised the crossover to 150 MHz but left 20 to
23 degrees of margin. A bias whose current rises with temperature, so that gm stays flat, is the
remaining lever.

## Hand calculation at the corners

The figures of this section are those of the degenerated follower (attempt 11 of
doc/records/follower_attempts.md), from `signoff sim signoff/zapkhn.toml loop ddcc_v ddcc_i --corner
typ,ss,ff,ss_hot,ff_cold` with the core and the ddcc extracted, in a scratch copy of commit 062369d.
f0 is the typical 11.25 MHz scaled by the corner's rppd sheet resistance and cap_cmim area
capacitance, as the ddcc benches take it. The hand lag is atan(f0 / f_u) from the loop bench's
crossover; the bench's beta lag is smaller, because its crossover lies below the gain-bandwidth
product by the loop's own second pole. Each integrator's phase is beta and alpha together at f0,
before the lead of its series rppd.

| corner | f_u (MHz) | f0 (MHz) | f_u / f0 | lag, hand (deg) | beta lag, ddcc_v (deg) | alpha lead, ddcc_i (deg) | integrator 1 (deg) | integrator 2 (deg) | margin, U1 (deg) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 64.6 | 11.25 | 5.74 | 9.9 | 8.1 | 3.05 | -5.10 | -6.21 | 56.4 |
| ss | 67.4 | 9.30 | 7.25 | 7.9 | 6.7 | 2.75 | -3.99 | -4.99 | 56.4 |
| ss_hot | 64.3 | 13.89 | 4.63 | 12.2 | 10.0 | 3.42 | -6.63 | -7.87 | 55.3 |
| ff | 65.4 | 13.89 | 4.71 | 12.0 | 9.9 | 3.43 | -6.51 | -7.76 | 58.4 |
| ff_cold | 64.6 | 9.30 | 6.95 | 8.2 | 6.6 | 2.74 | -3.93 | -4.92 | 56.4 |

zapkhn.handcalc sets the typical operating point beside these benches: it gives a gain-bandwidth
product of 179 MHz and C_Y of 99 fF where the loop bench's crossover is 64.6 MHz and the ddcc_v bench
reads 149 fF, because it counts neither the wiring of node a and X nor the loop's second pole.

## Follower crossover against f0

With the pairs and the X stage degenerated, the crossover holds within 64 to 68 MHz over the five
corners, where the first follower spread from 57 to 97 MHz. It does not rise with f0, though, so
f_u / f0 spans 4.6 to 7.3 and the phase of each integrator about 1.2 degrees on the cold side and 1.5
to 1.7 degrees on the hot side of its typical value, against the +-1 degree of the plan. Three terms
hold the crossover to the transistors rather than to rppd and cap_cmim. The 150 fF cap_cmim at node a
is less than half of that node's capacitance; the rest is the gates of the X stage and its copies,
the input and mirror drains, the class-AB pair and, in the drawn ddcc, 104 fF of wiring, none of
which follows the cap_cmim corner. gm Rs/2 of the input devices is 3.6 at typ and about 3 at 85 C,
and gm Ro of the X devices 2 to 3, so the MOS part of each transconductance still falls by 5 to 8 %
at 85 C, where the bcs passives raise f0 by 23 %. And the X node's pole with the next section's Y1
gate (C_X of 300 fF with R) and the mirror's doublet hold the crossover near 65 MHz for 55 degrees of
margin. A larger cap_cmim makes the crossover follow f0 more closely, but at this supply current each
step of it lengthens the lag at f0 by more than it narrows the spread (12 um gave -1.5 to +1.3 degrees
in the scratch deck), and more current buys little: 160 uA in place of 135 uA per input device took
the hot side from 1.7 to 1.5 degrees. The remaining spread is inside the rows: the ac bench gives Q
0.724 to 0.766 and a response error of at most 0.96 dB on the extracted core.

## Level shifter power-up state

The first level shifter skewed its latch with two cap_cmim capacitors. With DVDD absent both
pull-downs are off, so one latch node had no DC path and stayed where the AVDD ramp left it (0.81 V,
and 36 uA through the output inverter, at tt with a 1 us ramp). A 0.5/2 um hv NMOS keeper from
out_latch to VSS, gated by outb_latch, now holds the OFF state with no floating node and no static
current. The capacitors were removed.

On the drawn macro, with AVDD ramped over 1 us while DVDD is absent (commit 87ca190, typ, macro
extracted, outside the sign-off, Filter crossings), both latch nodes of each shifter rise together
through the weak pull-ups until the keeper's gate reaches its threshold, and out_latch leans toward
ON meanwhile. ENH, BOOSTH and HOLDL follow AVDD to 1.17 to 1.23 V, above 0.3 V while AVDD passes 0.79
to 1.42 V, ENH and ENL stand high together, and AVDD draws up to 207 uA for about 0.2 us, against
0.91 V and 34 uA with the shifters from their schematic. Once AVDD passes 1.42 V every shifter sits in
its OFF state, and with both supplies up the OFF current is 0.03 nA. No row covers the ramp, and the
shifter is not changed. A stronger keeper, or a latch skewed by its pull-up sizes, is the lever, and
it stays open in signoff/pending.

## d_cosim output delay

The first cosim run gave 1.23 ns from EN falling to ENABLE falling and every wake figure 0.9 ns late.
d_cosim's own output delay defaults to 1 ns. It is set to 100 ps, standing for a flop's clock to Q.

## Program path of the cosim test

The sequencer's cosim pytest cases passed in the working tree and failed in a clean clone at a
path with a capital letter: every figure was missing and ngspice warned that the co-simulator had
0 of 5 inputs. ngspice lowers the case of the whole .model line, quoted strings too, so d_cosim was
handed a path that named no file, and vvp said only 'Unable to open input file'. The test now links
the program into its run folder under a lower-case name, as signoff does for the wake bench, and
fails at once on either message.

## Readback crossing

ENABLE_RB and HOLD_RB come back through the shifters with no timing relation to CLK and each steers
several flops, so each passes a two-flop synchroniser. The two clocks fit inside the WAKE and SETTLE
counts, and a WAKE of three clocks is the shortest that the ENABLE_RB synchroniser allows. WAKE also
waits for HOLD_RB high, so a HOLD shifter stuck low holds READY low.

## Kick when the boost and the clamps end together

In the wake run at typical, BOOST falls and HOLD is released on the same clock edge. VBN dips from
0.81 to 0.72 V as the boost diode and its switch leave the line, VBNC and VBPC jump by 0.1 to 0.2 V,
and BP swings to -0.9 V before the filter settles. VBPC was also still 20 mV from its final value at
the release, because its 10 uA branch has no boost. LP still settles in 360 ns at typical, but at ff
it settles 13 ns after READY rises. Clamps four times wider (4/0.45 um NMOS, 8/0.45 um PMOS) took the
LP error at READY from 3.13 % to 2.99 % at ff, so the clamp resistance is not the main cause.

The sequencer now ends the boost in a PAUSE state that keeps HOLD asserted for eight clocks (160 ns).
After BOOST falls, VBN recovers from its dip with a time constant of 22 to 30 ns over the five
corners, from a fit of each line of the wake records between 1 % and 0.1 % of its final value, so the
pause covers more than five of them. The boost also leaves VBP and VBNC a few percent from their final
values, and at typ, ss and ss_hot these return with time constants of 42 to 59 ns, so the pause covers
only about three of those. To fit the wake into 480 ns, WAKE is cut to three clocks (the ENABLE_RB
synchroniser needs that many) and SETTLE to ten. In the wake runs of `signoff sim` at the five corners
(schematic), every bias line is within 0.45 % of its final value when the clamps open, except at
ss_hot, where VBNC is 0.65 % away and VBPC, which has no boost and is still slewing, 1.13 %. The
release itself kicks VBPC by 1.9 to 5.4 %, which sets bias_settle_ns (189 to 224 ns after BOOST
falls). The LP error at READY is at most 0.07 % and READY rises 479 ns after EN. A boost that leaves
VBP and VBNC at their final levels, and one on VBPC, would let the pause cover the slow tail.
In the whole sign-off run with the core extracted (`signoff run signoff/zapkhn.toml` in `make test`), the
same fit reads longer tails: 61 ns on VBP at ss and 146 ns on VBNC at ss_hot, where a line is 1.68 %
from its final value when the clamps open (bias_at_release_pct); at typ, ff and ff_cold the slowest
line returns in 23 to 28 ns. The LP error at READY stays at most 0.071 % at every corner.

In the whole sign-off run with the core extracted (typ, doc/wake_typ.png), LP still dips by about
115 mV about 10 ns after BOOST falls, with HOLD asserted, and is back within a few mV before the clamps
open, so the 4/0.45 um and 8/0.45 um clamps do not hold LP against the Z currents of the boost's end.
It costs no row (LP is 0.033 % from final at READY), but it is the first place to look if the pause
is shortened.

## TopMetal1 step at the compensation capacitor

A trial run of layout/core.py with a 12 um cap_cmim at xcc (and an rppd in series with it) failed
TM1.a in ddcc. The TopMetal1 bar to the top plate was centred on a fixed height, 1.64 um tall, but the
cmim PCell shrinks its TopMetal1 plate to the grid of its Vmim cuts, so the bar stood 0.23 um above the
plate and left a 0.17 um step. The bar is now 1.8 um tall and drawn inside the plate that the PCell
draws, ending at its upper edge, and the same trial passes DRC and LVS.

## READY with EN raised before AVDD

A typical-corner wake run with DVDD up, EN raised at 1.5 us and AVDD ramped from 2.1 to 3.1 us
(extracted core, outside the sign-off) gave READY at 2.33 us, with AVDD near 0.76 V and LP 258 % of
its step from its final value. Without AVDD, ENL is low, so ENABLE_RB reads enabled and the sequencer
passes WAKE and PAUSE with nothing powered. SETTLE then waits only for HOLD_RB to fall, and READY rose
230 ns into the AVDD ramp, so HOLD_RB fell as soon as the HOLD shifter could drive HOLDL. It is not
fixed by the circuit. The wake must not start before AVDD is up, which needs a detector on AVDD. A
readback taken from ENH in place of ENL was considered and not built, because ENH rises with AVDD as
soon as its shifter flips, long before AVDD is up, so the sequence would still run on a partial
supply. A detector is a new block and goes through the plan review first.

Since OFF waits for ENABLE_RB to read low (ENABLE_RB stuck high, below), the same case runs
differently. benches/wake_en_early.sp (EN at 101 ns, AVDD ramped from 0.3 to 1.3 us, typ, extracted
core, outside the sign-off) gave ENABLE_RB low at 0.50 us with AVDD at 0.66 V, READY at 1.01 us with
AVDD at 2.34 V, and LP 0.59 % from its final value at READY, against 258 % before. LP then leaves its
band while AVDD still rises and is within 1 % for good 1.23 us after EN. A slower ramp would again
let READY rise with LP unsettled, so the rule that EN stays low until both supplies are up stands. The run is described in Filter crossings, under Runs beyond the requirements.
That run predates the ENABLE_RB flag (Wake late after a short EN pulse, below). With the flag the
sequencer first runs three clocks of WAKE, finds no ENABLE_RB low and returns to OFF, where it waits as
before. On the drawn macro (commit 87ca190, typ, macro extracted, outside the sign-off, Filter
crossings) the first WAKE ran with AVDD at 0 V and returned to OFF, ENABLE_RB read low at 0.512 us with
AVDD at 0.70 V, and READY rose at 0.990 us with AVDD at 2.28 V and LP 23.7 % from its final value,
mostly because IN and VMID still ramp with AVDD in that bench.

## Model cutoff read high

The first fit of the model read the LP cutoff 3.3 % above the extracted core at typ (9.87 against
9.55 MHz). The model had the conveyor's own terms but not the wiring of the core, about 60 fF on BP
and on LP with the open clamps, so both integrators were short of capacitance. With the wiring taken
from the extracted core's capacitors, less those the extracted ddcc carries on its own pins, the error
was 2.1 %. R_X and L_X, fitted from 1 to 10 MHz, then gave a little more lag at f0 than the ddcc_v
bench shows, so each Y input now also carries a time constant fitted to the residual phase up to
30 MHz, which comes out as a lead of 80 to 290 ps. The error is then within 1.6 % at every corner
(doc/records/model.md).

## Flow traps

The stock ORFS makefile does not rebuild when config.mk changes, so flow/run.py deletes its work
folder before each run. Run as `make -C $FLOW_HOME`, the tools write into the installed flow, so the
script runs `make -f` from its own work folder, with a HOME of its own for KLayout. Reading the SDC
again after the clock tree makes the clock ideal, so the SDC sets propagated clocks once
::clock_tree_built is set. The kit's extraction rules hold one nominal model, so both timing corners
use the same parasitics. With the ENABLE_RB flag in the RTL, clock tree synthesis once added a dummy
load to balance the tree. Its output drives no net, so the SPEF left it unannotated and the judge
stopped, and the flow now runs clock tree synthesis without dummy loads.

## ENABLE_RB stuck high went unseen

The first run of the self-checking sequencer bench against the model found that ENABLE_RB stuck high
let READY rise 23 clocks after EN, as in a good wake. run_n cleared the readback synchronisers with
the state, so the sequencer never looked at ENABLE_RB while it was in OFF. The synchronisers are now
cleared by RST_N alone and keep running in OFF, and OFF waits for ENABLE_RB to read low before WAKE.
After an EN low pulse that ends before ENABLE_RB has fallen through its synchroniser, the next wake
starts one clock later, and the bench allows that clock. A flag that remembered ENABLE_RB low in OFF
was tried in a copy first and hung in WAKE after 1 ns pulses, because OFF then lasts two clocks,
less than the readback delay and the synchroniser.

## Wake late after a short EN pulse

With OFF waiting for ENABLE_RB to read low, an EN low pulse that ended before ENABLE_RB had fallen
through its synchroniser held the next wake in OFF for an extra clock. In Icarus runs of the RTL
alone with a plain readback delay D (outside the project's benches), EN to READY reached 480.9 ns at D =
3 ns and 495.0 ns at D = 19.8 ns, against 479.9 ns for a clean wake at the slowest EN phase, and the
sequencer bench allowed one late clock after such a pulse.

OFF now leaves on the wake synchroniser alone, and a flag (enable_rb_fell), cleared with the state,
records any ENABLE_RB low sampled since. ENABLE rises only when WAKE begins, so the low is still in the
synchroniser then and the flag is set before a WAKE of three clocks ends, for any D below about two
clocks. WAKE passes to PAUSE with the flag set and ENABLE_RB and HOLD_RB high. A WAKE that ends without
the flag returns to OFF, which then waits for ENABLE_RB to read low as before. A readback stuck high
therefore gives three clocks of WAKE and then holds OFF with READY low. Without that return the
sequencer would stay in WAKE with BOOST high whenever ENABLE_RB never reads low, as when EN rises before
AVDD and ENABLE is already high by the time the shifter is powered.

In the same Icarus runs, EN to READY is at most 479.9 ns for D from 0.5 to 19.8 ns, over EN low pulses
of 0.5 to 19.9 ns in every state and at every phase tried. The sequencer bench no longer allows a late
clock and holds READY to 480 ns after the release of EN or RST_N in every case where it must rise. In
its run (`make seqbench`, RTL against the model, readback delay about 3 ns) every case passes, with READY
at most 475.0 ns after the release. In an Icarus run where ENABLE_RB reads high until a set time and
then follows ENABLE, as it does when EN rises before AVDD, READY rose at the same time as with the
previous RTL.

## READY at the slowest EN phase

With the sequencer bench holding READY to 480 ns, a case that raises EN 0.1 ns after a clock edge gave
READY 480.2 ns after EN (`make seqbench`, RTL against the model). The first edge to sample EN is then
19.9 ns away, the state leaves OFF two edges later, and WAKE, PAUSE and SETTLE take 3, 8 and 10 clocks,
24 clocks of 20 ns in all before clock-to-Q and the output buffers. The counts fill the 480 ns exactly,
so at this phase nothing is left for the output path, while the specification's 500 ns is met with
19.8 ns to spare. It is not fixed. Every clock taken off BOOST_CYCLES, PAUSE_CYCLES or SETTLE_CYCLES
gains 20 ns, but PAUSE and SETTLE are set by the bias recovery and the LP settling, which the analog
redesign will measure again. The case stays in the bench as a listed miss.

## Sequencer bench traps

A `$finish` in Icarus under d_cosim does not end the ngspice run, so the checker raises DONE and the
deck stops with `stop when v(done) > 0.5`, with DONE's bridge at 0 V while unknown. For a command
bench signoff points SPICE_USERINIT_DIR at a start-up file without the kit's sourcepath, so
tb/seqbench.py points it at its run folder, whose .spiceinit is the kit's with `set norefvalue`, which
keeps ngspice's progress lines out of the checker's lines. The bridges put each EN edge on an analog
time step, so the bench runs at 0.1 ns steps and checks the 0.1 ns lead of each pulse to 30 ps.
At the operating point the sequencer's outputs are still unknown and the bridges give 0 V, so the
first model had no DC path at BP and LP and ngspice fell back to its transient operating point. R_Z
now stays in the model in power-down.

## Model THD reads low

The first THD sweep on the model gave LP -45.7 dBc at typ, 1 MHz and 400 mVpp, where the thd bench on
the extracted core gives -39.0 dBc. The model's only even term was each input's own shape, fitted to a
DC sweep of Y1 alone. In the filter IN and LP swing Y1 and Y3 in antiphase, so the common modes of the
two input pairs move apart, and the ratio of their transconductances moves with them. A sweep of the
extracted ddcc that way has a square term of 0.111/V against the model's 0.052/V, and it predicts the
transistors' second harmonic at 1 MHz within 0.5 dB from 200 to 600 mVpp.

The model now writes that ratio as 1 + kcm u + kcm3 u^3 with u = VY2 - VY3, which adds
(VY1 - VY2)(kcm u + kcm3 u^3) to each conveyor's X. The model_wake bench fits kcm and kcm3 at every
corner, over +-0.2 V, to what the shapes of Y1 and Y3 leave of the antiphase sweep (benches/model_dc.sp).
A square term alone, fitted over the same span, gave a curve whose second harmonic at 200 mVpp
reads 1.8 dB above the transistors' curve, because theirs steepens with amplitude, so the cubic is kept. In the `make sweep-thd`
run on commit 2383beb (doc/records/sweep_thd.md), the model gave -38.73 dBc against
-39.04 dBc on the transistors at typ, 1 MHz and 400 mVpp, and -37.2 against -37.8 dBc at ff_cold.
Beyond the fitted span the model reads low (2.5 dB at 600 mVpp), and at 5 MHz the gap is 6.7 dB, where
BP and HP are no longer small against LP and the DC curve does not apply. That gap is not traced.

The shape fitted to Y1 alone is a tanh, which cannot follow the Y1 curve where it steepens, so its even
term ranges from -0.010/V (ss_hot) to 0.057/V (ff_cold) over the corners and kcm takes up the rest of
the antiphase curve, down to -0.041/V at ff_cold. The antiphase curve of U1 is fitted whole at every
corner, but a Y input that moves alone, such as BP in U2, carries that error.

## Model bench run time

The model bench took 81 s at typ and 410 s at ff_cold, and its planted fault reran it at every corner.
ngspice computes a new operating point for each ac analysis, so the op line before the core's ac run
repeated the gmin stepping of the core and its three load sections (20 s at typ). The model decks no longer run op. The wake and the large-signal fit moved into a bench of
their own, model_wake, so the row model_cutoff and its fault now run the small-signal fit, the core and
the model filter alone. With the same cutoffs, the model bench took 43 s at typ and 216 s at ff_cold,
and model_wake 33 s and 40 s (`signoff sim signoff/zapkhn.toml BENCH --corner CORNER -j 1`, ddcc and
core extracted, one run at a time).

## Duty-cycle transient

`tran 1n` with no step limit caps every step at the print step, about 20 million points for 1,000
cycles, so benches/model_duty.sp sets a maximum step of 20 ns, which gave 1.25 million points and
changed the LP error at READY by 0.0003 % against 1 ns steps over 10 cycles. Under the trapezoidal
rule the EN driver's output rang by 10 mV from step to step while EN was low, so the deck runs Gear
integration with a gate load on the driver. Past 10 ms wrdata's ten digits repeated time stamps after
sub-picosecond steps, so the deck sets numdgt=15.

## Layout script stopped with status 0

layout/core.py stops with SystemExit and a message when a netlist holds a device or a row that it
cannot draw. Under `klayout -zz -r` (KLayout 0.30.8) such an exit ends with status 0 and prints
nothing, as a two-line script showed, so make would have gone on with the old GDS or with none. The
script now prints the message and exits with status 1, and make deletes any GDS that a failed draw
wrote (.DELETE_ON_ERROR).

## Operating point of a mismatch draw

`make mc SEED=1` on a fresh clone of commit fbe7948 (extracted core, typ) gave no offset figure,
because sample 10021 of the 30 failed its operating point. gmin and source stepping failed, and the
transient fallback stopped with 'timestep too small' at node vmid, with every supply branch current
NaN. The other 29 samples ran. The cause is not traced. On the degenerated follower, the same command (`signoff sim signoff/zapkhn.toml mc --seed 1`,
extracted core, commit 00634fa) ran all 30 samples by gmin stepping and gave |mean| + 3 sigma of
18.2 mV (sigma 5.6 mV).

## PMOS with its body off AVDD

The first `make layout` after the follower redesign stopped with "bias: xm15 has its body on n14".
The script drew every PMOS in rows whose NWell is tapped on AVDD and refused any other body, but the
floating class-AB PMOS xm11 of ddcc and its replica xm15 in the bias have their body at their source,
which an AVDD well would have changed. The script now groups PMOS rows by body,
and a PMOS whose body is not AVDD gets a row of its own whose NWell and ntap carry its body net (node
a, n14), 3.7 um from the next NWell. A planned row that mixes bodies stops the script. DRC and LVS of
ddcc and the core then passed (`signoff run signoff/zapkhn_core.toml --only drc`, `--only lvs`).

## Floating class-AB PMOS in the common well

In the first sizes of the degenerated follower the floating class-AB PMOS sat in the well at AVDD with
its source at node a, 1.3 V below its body. At ss, -40 C its threshold rose so far that VBPC fell to
0.16 V, the bias branch that makes it lost its headroom, and the class-AB pair split 26 to 3 uA, so the
NMOS half of the X stage followed node a by a gain of 0.24 to 0.66 over the corners. The floating PMOS
of each ddcc and its replica in the bias now sit in wells of their own, tied to their sources, and the
pair splits 5 to 9 uA a side at every corner.

## Boost nodes floating in the extracted core

With BOOST low, the source of each boost diode and of the VBN boost copy was reached only through its
rppd and an open switch. The schematic core still converged, but the extracted one, whose rppd are
drawn as several units in series, stopped gmin and source stepping at typ in every bench that held a
drawn core, and the transient fallback took over. A 1/0.45 um keeper on each of the three islands now
ties it to its gate line while BOOST is off, so the device is off with no floating node, and every
bench but wake converges by gmin stepping at every corner.

## Sparse solver on four extracted cores

The ac, iq, thd, mc and wake benches hold the device under test and three load sections, each with a
drawn core. With the Sparse solver, one operating point at ss ran for more than 15 minutes in dynamic
gmin stepping, while one core alone took 7 s and two, three and four cores took 69 s, 188 s and over
900 s: the factor time grew much faster than the circuit. With KLU the same four-core operating point
took 14 s and gave the same node voltages, and the ac bench at typ the same figures to four digits.
Both configurations select KLU. The noise deck returns to Sparse, because ngspice has no .noise with
KLU; it runs at typ only, where it takes several minutes.

## Series leads raised the outputs above f0

With BP and LP taken at the integrator nodes, the zeros of the series leads (at 1/(2 pi r C)) lifted LP
by up to 3 dB and BP by about 1 dB near 40 MHz on the extracted core, and the response error reached
1.1 to 1.9 dB. Moving the lead between the two integrators traded BP against LP and HP errors without
going below 1 dB. BP and LP are now taken at the capacitor plates, while both conveyors still sense
the integrator nodes ahead of the leads, so the leads still correct the loop and the outputs carry no
zero. The same leads then gave 0.64 to 1.07 dB, and with the inputs at 160 uA 0.61 to 0.96 dB.

## Operating point of the wake bench

Until the drawn macro, the wake bench's gmin and source stepping failed at all five corners, and
ngspice's transient fallback made up its start: the sequencer's outputs at DVDD/2, LP 1.6 V below VMID
and EN 71 ns later. Two causes stood behind it. d_cosim sets every output to zero for the operating
point, so a dac_bridge's undefined level is never used, and HOLD arrived low, which left the clamps open
and BP and LP floating. The cosim wrapper now returns HOLD inverted, and an sg13g2_inv_2 in each bench
restores it, so every bridge output is low in OFF. With HOLD high, stepping still failed at typ on the
extracted core, where the run log named a node inside xr21 as singular and the fallback stopped with
'timestep too small'. In OFF the pair sources of each ddcc sat at 1.29 to 1.36 V, set by the input
devices' subthreshold current against the off tails, and the bias nodes n3, n12, vbnd and n17 sat
between two off devices (13 mV, 13 mV, 0.97 V and 51 mV). Tying these nodes by hand in the extracted
netlist let dynamic gmin stepping converge at all five corners, while either group alone did not at typ.
Each pair source now has a 1/0.45 um PMOS to AVDD, which holds the input devices off, and each of the
four bias nodes a 1/0.45 um NMOS to VSS, all gated so that they are off in ON. The wake post fails a run
whose log shows "Transient op started".

## Reference shunted in power-down

In OFF a 2/0.45 um NMOS shunted the IBIAS pin to VSS, so a user's reference from AVDD would have kept
drawing its 20 uA in power-down, twenty times the limit. The benches fed IBIAS from an ideal source to
ground and measured AVDD alone, so the pd bench read 4.0 nA at ff. An 8/0.45 um hv PMOS gated by ENL
now opens the pin in OFF (22 to 39 mV at 20 uA over the corners, 0.1 nA of leakage at ff, 85 C, in small
operating points of the bias alone), and the reference diode behind it is pulled to VSS. A bench
mirror whose diode leg sat on the device's AVDD would have counted its own 20 uA, so each bench now
feeds IBIAS from a PMOS mirror whose diode leg and sink sit on a bench supply of their own, with only
the output leg on the AVDD of the section that it feeds. The 10 Mohm that stood beside the old source
would have drawn 0.3 uA through the mirror in OFF and was removed.

## Load and wiring of the drawn macro

The first ac run on the drawn macro (`signoff sim signoff/zapkhn.toml ac --corner typ`, extracted
macro) gave a BP centre of 10.61 MHz, under the 10.7 MHz of f0_typ, where the core alone had given
10.79 MHz. The top cell's routes to the pins add wiring on BP, LP and HP, and each output drives the
IN pin of a second section, whose route from the west edge beside VMID raised the pin's capacitance
from 36 to 68 fF. The same routes raised the coupling between BP and LP from 26 to 38.5 fF and added
9.8 fF from BP to HP, and the response error at ss_hot rose from 0.96 to 1.16 dB, with its largest point
in LP at 41.8 MHz, where feed-through from BP lifts the skirt. The core's bus had put any two nets on
neighbouring lanes (HP beside lpz, BP beside LP), and the top cell's channel ran IN beside VMID and HP,
BP and LP on adjacent Metal4 tracks. Filter nets now keep off neighbouring lanes of the bus, IN runs alone
on Metal5, HP and LP run on Metal4 on either side of a Metal4 VSS shield with BP on Metal2 beneath it,
and the capacitor array's TopMetal1 bars stand 5 um outside it. A Metal2 track between two Metal4 tracks
did not screen them in Magic's extraction (4.5 fF per 100 um), so the shield is on Metal4 itself. BP to
LP fell to 17.7 fF, BP and LP to HP under 0.5 fF, HP to lpz from 33.9 to 10.6 fF, and the IN pin to
47.2 fF, of which about 32 fF lie inside ddcc and 12 fF on the 204 um route to the west edge, whatever
its metal. C1 and C2 are drawn 1.6 % smaller in area than on the core alone (49.3 and 69.72 um square),
as the plan's rule for the drawn capacitors asks (the total less the Z-node parasitics and the external
load). In single ac runs on the extracted macro (`signoff sim signoff/zapkhn.toml ac -j 1`) the BP
centre is then 10.93 MHz at typ and the LP cutoff 8.98 MHz at ff_cold and 13.90 MHz at ss_hot, and the
response row is met at every corner (datasheet, Electrical characteristics).

## Boost removal kicked the bias lines

The first bias of the degenerated follower boosted VBN with a resistor from AVDD and a switched wide
diode, as before, and VBP with a copy of the reference at four times its current. In the wake runs
(schematic, five corners) the lines had not reached their levels when BOOST ended, and its end then
kicked VBP by 5 % and VBPC by 28 % at ss: the switches sat on the lines, and the VBP boost copy put a
64/2 um gate on the reference node, which only IBIAS charges. The bias lines then returned with time
constants of 33 to 38 ns and were 0.6 to 1.2 % away when the clamps opened. Now each boost is a diode
and a copy at four times the line's current, at the line's own density, with every switch at the far
end of its rppd, VBP's boost current comes from an rppd rather than from the reference, and the tail
line has its own diode at 100 uA. With WAKE at four clocks and PAUSE at six, the lines return with at
most 17.6 ns on the schematic and 23.6 ns on the extracted core, and are within 0.22 % when the clamps
open.

## Floorplan of the macro

The core keeps its drawing, and the logic strip runs along its south edge under the core's bus, with a
routing channel between the bus and a continuous VSS ptap ring that encloses the strip, so the shifters'
switching current returns to VSS at the strip. From west to east the strip holds the BOOST, ENABLE and
HOLD shifters and a small cell with the HOLD input inverter and the two readback inverters, and room is
left east of them for the five shifters of the cutoff trim. IN, VMID and IBIAS enter on the west edge,
next to the bias and U1, and LP, BP and HP leave on the east edge beside the capacitor array, so that
sections placed in a row cascade LP to IN with a short wire. The logic pins and DVDD sit on the south
edge under the strip, AVDD and VSS on the core's supply lanes at the west edge. Pins are labelled on
Metal3 (supplies and logic) and Metal4 (analog), and the macro holds no TopMetal2, so the integrator's
grid can cross it. TopMetal1 is used over the capacitor array and for the plate and lead of the
compensation cap_cmim inside each ddcc.

Each NWell carries the supply of the PMOS sources in it: the lv input inverters and the readback PMOS
sit in DVDD wells, the latch and output-inverter PMOS in AVDD wells, at least 1.8 um apart. LVS of
lshift and zapkhn compares the bulk terminals, so a readback PMOS in an AVDD well would fail it.

The bias became a cell of its own with a row plan in which each diode is interdigitated with the copies
of its own finger width and length (xm1 with xm3 and xm12, xm2 with xm4 and xm13, xm5 with xm9 and the
boost diode xm19), their source rppd interleaved between dummies. The diode and copy pairs of unlike
finger or length (xm6 with xm21, xm7 with xm24) stand apart.

## Drawing the macro

The first bias plan left xr11, xr14 and xr16 to an automatic resistor row, and the bias grew to 176 um,
taller than ddcc, so the capacitor array re-tiled to 8 and 16 units. Those resistors now join the
planned rows, and the bias is 157 um tall. The pair-source pull-ups added to ddcc for the OFF state
first took an automatic row of their own and made ddcc 10 um taller, with the same re-tiling; they now
stand in the planned row of the other power-down PMOS.

The single-finger lv rows of lshift were too short to hold a riser from each of their tracks, and the
script stopped. Each band row is now drawn at least one riser pitch a track long.

DRC found Metal2 and Metal3 under minimum area (M2.d, M3.d) on zero-length risers and channel tracks
and on the single-cut Metal1 to Metal4 stacks of the ring, and two Via3 cuts overlapping (V3.a, V3.b)
where an exit riser stood 0.1 um from another riser of its own net. Risers and tracks are now at least
0.6 um long, the ring's stacks have 2 x 2 cuts, and risers of one net either coincide or keep the full
space. The BOOSTH lane of the core's bus is a 1.3 um stub, and no landing on the 0.1 um grid missed the
core's own Via2 there, so a landing now sits exactly on a lane's via or at least 0.4 um clear of it.

The first macro was 16.4 % over the core, with a 30 um strip: its PMOS rows had their own substrate line
and two well ties, and the whole latch stood in one row. The strip's PMOS rows now have one well tie and
no substrate line, the latch pull-downs stand apart from the output inverters and the shifter PMOS in
two rows, and the channel pitch is 0.7 um, which gives a 21.8 um strip and 11.9 % over the core.

## The model kept the old reference shunt

When the circuit opened its IBIAS pin in power-down, the Verilog-A model still shunted the pin with
1 kohm in OFF, and its benches fed the pin from an ideal 20 uA source with 10 Mohm beside it. The
duty-cycle mean (196.07 uA) therefore left out the reference's 20 uA in ON and hid the 18 uA that a
real reference would have put into the shunt in OFF. The pin is now 106 kohm in ON (2.12 V at 20 uA, as
the ac bench prints at typ on the extracted macro) and a 36 Gohm leakage in OFF, iq_on is 1.98 mA (the
iq bench's 2.000 mA less the reference's leg), and every model bench and the sequencer bench feed IBIAS
from the bench reference mirror. `make duty-cycle` then gives a mean of 200.09 uA.

## Bias lines slower after BOOST on the drawn macro

In the CI run of commit acc1843 the bias lines' longest time constant after BOOST (bias_tau_ns of the
wake bench) is 35.2 ns at typ, 30.1 ns at ff and 23.3 ns at ff_cold, against at most 23.6 ns on the
extracted core with the ideal reference, so PAUSE of six clocks covers five time constants only at ss
and ss_hot. Every line is still within 0.34 % when the clamps open, and LP within 0.011 % when READY
rises. The runs changed the reference (the opened pin and the bench mirror), the OFF ties and the drawn
top together, and which of them slowed the lines was not traced. PAUSE is unchanged, and the miss stands
in signoff/pending under follower-budget.
