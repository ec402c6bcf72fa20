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
alone converged. A 1 Tohm shunt on every node helped at typical only. ngspice's transient operating
point with 10 ns steps (optran 1 1 1 10n 5u 0, set in the sign-off configuration) converges at every
corner. Sign-off notes each bench whose operating point came from that fallback.

## Level shifter power-up state

The first level shifter skewed its latch with two cap_cmim capacitors. With DVDD absent both
pull-downs are off, so one latch node had no DC path and stayed where the AVDD ramp left it (0.81 V,
and 36 uA through the output inverter, at tt with a 1 us ramp). A 0.5/2 um hv NMOS keeper from
out_latch to VSS, gated by outb_latch, now holds the OFF state with no floating node and no static
current. The capacitors were removed.

## d_cosim output delay

The first cosim run gave 1.23 ns from EN falling to ENABLE falling and every wake figure 0.9 ns late.
d_cosim's own output delay defaults to 1 ns. It is set to 100 ps, standing for a flop's clock to Q.

## Readback crossing

ENABLE_RB and HOLD_RB come back through the shifters with no timing relation to CLK and each steers
several flops, so each passes a two-flop synchroniser. The two clocks fit inside the WAKE and SETTLE
counts. WAKE also waits for HOLD_RB high, so a HOLD shifter stuck low holds READY low.

## Kick when the boost and the clamps end together

In the wake run at typical, BOOST falls and HOLD is released on the same clock edge. VBN dips from
0.81 to 0.72 V as the boost diode and its switch leave the line, VBNC and VBPC jump by 0.1 to 0.2 V,
and BP swings to -0.9 V before the filter settles. VBPC was also still 20 mV from its final value at
the release, because its 10 uA branch has no boost. LP still settles in 360 ns at typical, but at ff
it settles 13 ns after READY rises. Clamps four times wider (4/0.45 um NMOS, 8/0.45 um PMOS) took the
LP error at READY from 3.13 % to 2.99 % at ff, so the clamp resistance is not the main cause. The row
lp_at_ready stays open at ff. Ending the boost some cycles before the clamps release, and a boost on
VBNC and VBPC, are the candidates.

## Open at the corners

The whole sign-off run of this design leaves these misses, which the corner work must close: the follower phase
margin at ss (39.5 degrees against 45), the LP error when READY rises at ff (2.99 % against 1 %), the LP
cutoff at ff (15.04 MHz against 14.5 MHz) and the response row at every corner. The figures of each run stand in signoff/pending.
