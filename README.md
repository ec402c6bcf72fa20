# zapkhn

zapkhn is a power-gated voltage-mode KHN biquad hard macro for the baseband of a duty-cycled receiver,
on IHP SG13G2 with 3.3 V sg13_hv devices. Two plus-type differential difference current conveyors
(DDCC), two grounded rppd resistors and two grounded cap_cmim capacitors give low-pass, band-pass and
high-pass outputs at once, at 11.25 MHz and Q 0.707. The input is a MOS gate, so sections cascade
directly. A 1.2 V SystemVerilog sequencer wakes the filter from EN into a ready state.

```
            +--------------+                    +--------------+
  IN ------>| Y1           |         VMID ----->| Y1           |
  BP ------>| Y2   U1    X |--+-- HP    BP ---->| Y2   U2    X |--+
  LP ------>| Y3         Z |--|---+   VMID ---->| Y3         Z |--|---+
            +--------------+  R1  |             +--------------+  R2  |
                              |   BP, C1 to VSS                   |   LP, C2 to VSS
                             VMID                                VMID

  bias (IBIAS, wake boost), HOLD clamps from BP and LP to VMID, all on AVDD
  CLK, RST_N, EN --> zapkhn_seq (DVDD) --> ENABLE, BOOST, HOLD --> level shifters --> core
                     READY <-- zapkhn_seq <-- ENABLE_RB, HOLD_RB (readback on DVDD)
```

HP and BP are non-inverting. LP is inverting, with a DC gain of -1, so a cascade of two sections
restores the sign.

## Results

Whole sign-off run of `signoff/zapkhn.toml` (`make test`), every figure from the schematic netlists
(no layout is drawn yet), at typ (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), ss (ss, 3.0 V, 1.08 V, -40 C,
passives wcs) and ff (ff, 3.6 V, 1.32 V, 85 C, passives bcs).

| figure | limit | typ | ss | ff | source |
|---|---|---|---|---|---|
| LP -3 dB frequency | 8.0 to 14.5 MHz | 11.68 | 9.43 | 15.04 (missed) | schematic |
| Q from the BP response | 0.60 to 0.85 | 0.782 | 0.754 | 0.842 | schematic |
| BP centre frequency | 10.7 to 11.8 MHz at typ | 11.27 | | | schematic |
| LP gain at 100 kHz | 0 +- 0.5 dB | -0.002 | -0.003 | -0.002 | schematic |
| response error against the ideal biquad | at most 1 dB | 1.80 (missed) | 1.47 (missed) | 2.51 (missed) | schematic |
| EN to READY | at most 500 ns | 379 | 379 | 379 | schematic |
| EN to LP within 1 % | at most 500 ns | 360 | 374 | 392 | schematic |
| LP error when READY rises | at most 1 % | 0.52 | 0.85 | 2.99 (missed) | schematic |
| X-follower phase margin | at least 45 deg | 46.1 | 39.5 (missed) | 53.7 | schematic |
| AVDD current, EN low | at most 1 uA at ff | | | 0.0054 | schematic |
| AVDD current, ready | at most 2.4 mA at typ | 1.097 | | | schematic |
| LP offset, abs mean + 3 sigma, 30 samples | at most 20 mV at typ | 14.9 | | | schematic |
| LP noise, 1 kHz to 20 MHz (stretch) | at most 300 uV | 98.7 | | | schematic, .noise |
| LP THD, 1 MHz, 400 mVpp (stretch) | at most -40 dBc | -38.8 (missed) | | | schematic |

The verdict of that run is SIGNOFF OPEN: every miss, and every part that is not built yet (the drawn
core, the Verilog-A model, the sequencer's self-checking bench and its OpenROAD flow), stands in
signoff/pending, which CI prints.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on this machine. It runs the
project's benches over the corners and the mismatch samples and holds each figure to the locked
limits in signoff/zapkhn.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
off.

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, `signoff`, Python 3 and the ihp-sg13g2 kit
under PDK_ROOT. Python packages (NumPy, pytest) go into build/venv, which `make` creates.

    make sim CORNER=typ     # AC, noise and THD benches at one corner (VDD= and TEMP= move it)
    make test               # build, pytest, then signoff run on every configuration in signoff/

`make wake CORNER=ff TEMP=85` runs the wake bench, `make mc SEED=1` a 30-sample mismatch draw,
`make handcalc` the hand calculation beside the ddcc_v, ddcc_i and ac benches, and `make plots` the
datasheet plots from the last whole run. The targets layout, drc, lvs, pex, model-check and
sweep-thd exist and fail, because those parts are not built yet.

doc/datasheet.md describes the macro, doc/design_review.rst keeps the plan review and
doc/design_notes.md the design failures met.
