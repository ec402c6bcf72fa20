# THD sweep on the model

The LP, BP and HP distortion of the Verilog-A model (model/zapkhn.va) was swept over input amplitude and frequency at typ and at the corner where its LP THD at 1 MHz and 400 mVpp is highest, with a few points on transistors beside it. Every figure below comes from one run of `python3 -m zapkhn.sweep thd`, which `make sweep-thd` calls and which writes this file and doc/sweep_thd.png. The file is generated, so it is not edited by hand.

## Runs

The model's terms at each corner were fitted by the model_wake bench (`signoff sim signoff/zapkhn.toml model_wake --corner CORNER -j 1 --out build/sweep/model_CORNER`), which fits them, large-signal shape included, to the extracted ddcc and the kit's passives. The model deck, benches/model_thd.sp, feeds a sine around 1.65 V through 1 kohm, holds ENABLE high and BOOST and HOLD low through stdcell drivers on DVDD, and loads LP, BP and HP each with the IN pin of a model section. It runs with 1 ns steps, settles for 1 us and then records a whole number of periods (at least two, and at least 2 us). THD counts harmonics 2 to 9 over that record.

The transistor points come from the thd bench (`signoff sim signoff/zapkhn.toml thd --corner CORNER -j 1 --out build/sweep/thd_CORNER`), with the core extracted and the level shifters and drivers from their schematics. The 1 MHz, 400 mVpp points are that bench's own runs. The others are copies of its run deck at typ in which only the source line was changed. ngspice 45 ran every deck on one thread.

## LP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -65.0 | -65.1 | -65.3 | -66.1 | -71.0 | -58.5 |
| 200 | -59.0 | -59.1 | -59.3 | -60.1 | -64.8 | -52.4 |
| 300 | -55.5 | -55.6 | -55.8 | -56.6 | -61.0 | -48.9 |
| 400 | -53.1 | -53.1 | -53.3 | -54.1 | -58.1 | -46.3 |
| 500 | -51.2 | -51.2 | -51.4 | -52.1 | -55.7 | -44.3 |
| 600 | -49.7 | -49.7 | -49.9 | -50.6 | -53.6 | -42.6 |

## BP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -60.2 | -59.6 | -59.3 | -59.0 | -58.1 | -56.7 |
| 200 | -54.2 | -53.6 | -53.3 | -52.9 | -51.9 | -50.6 |
| 300 | -50.7 | -50.1 | -49.8 | -49.3 | -48.2 | -46.9 |
| 400 | -48.2 | -47.6 | -47.3 | -46.8 | -45.5 | -44.2 |
| 500 | -46.4 | -45.7 | -45.4 | -44.8 | -43.3 | -42.0 |
| 600 | -44.9 | -44.2 | -43.8 | -43.1 | -41.3 | -40.1 |

## HP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -56.3 | -54.3 | -53.4 | -53.0 | -52.0 | -50.7 |
| 200 | -50.3 | -48.3 | -47.4 | -46.9 | -45.7 | -44.4 |
| 300 | -46.8 | -44.8 | -43.8 | -43.2 | -41.8 | -40.6 |
| 400 | -44.4 | -42.3 | -41.3 | -40.6 | -38.8 | -37.7 |
| 500 | -42.5 | -40.5 | -39.4 | -38.4 | -36.4 | -35.3 |
| 600 | -41.0 | -38.9 | -37.8 | -36.6 | -34.2 | -33.3 |

Output amplitude in mVpp on the model at typ with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 397.1 | 397.1 | 397.1 | 397 | 396.6 | 387.1 |
| BP | 5.909 | 10.72 | 25.98 | 51.71 | 103.2 | 251.6 |
| HP | 0.05707 | 0.1626 | 0.8954 | 3.51 | 13.95 | 84.65 |

At 1 MHz and 400 mVpp BP reads 7.3 dB and HP 13.5 dB above LP. Below f0 they follow the first and second derivative of LP, which raise its second harmonic by 6 and 12 dB against the fundamental. Far below f0 both outputs are small, so their THD is taken against a small fundamental.

![LP THD against input amplitude at typ, Verilog-A model and transistors](../sweep_thd.png)

## Worst corner

| corner | model LP THD at 1 MHz, 400 mVpp (dBc) |
|---|---|
| typ | -54.08 |
| ss | -58.05 |
| ff | -51.67 |
| ss_hot | -52.88 |
| ff_cold | -55.77 |

The highest is ff, where the whole sweep was repeated below.

## LP THD at ff

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -63.1 | -63.1 | -63.2 | -63.7 | -66.1 | -62.9 |
| 200 | -57.1 | -57.1 | -57.2 | -57.7 | -60.1 | -56.8 |
| 300 | -53.6 | -53.6 | -53.7 | -54.2 | -56.5 | -53.3 |
| 400 | -51.1 | -51.1 | -51.2 | -51.7 | -54.0 | -50.7 |
| 500 | -49.1 | -49.1 | -49.3 | -49.7 | -52.0 | -48.7 |
| 600 | -47.5 | -47.6 | -47.7 | -48.1 | -50.4 | -47.1 |

## BP THD at ff

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -58.4 | -57.6 | -57.3 | -57.2 | -56.8 | -55.6 |
| 200 | -52.3 | -51.6 | -51.3 | -51.2 | -50.7 | -49.6 |
| 300 | -48.8 | -48.1 | -47.8 | -47.6 | -47.2 | -46.0 |
| 400 | -46.3 | -45.6 | -45.3 | -45.1 | -44.6 | -43.4 |
| 500 | -44.4 | -43.6 | -43.4 | -43.2 | -42.6 | -41.4 |
| 600 | -42.8 | -42.1 | -41.8 | -41.5 | -40.9 | -39.7 |

## HP THD at ff

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -54.7 | -52.5 | -51.5 | -51.2 | -50.8 | -49.6 |
| 200 | -48.7 | -46.5 | -45.5 | -45.2 | -44.7 | -43.6 |
| 300 | -45.2 | -43.0 | -42.0 | -41.7 | -41.1 | -39.9 |
| 400 | -42.7 | -40.5 | -39.5 | -39.1 | -38.5 | -37.3 |
| 500 | -40.7 | -38.5 | -37.5 | -37.1 | -36.4 | -35.2 |
| 600 | -39.2 | -36.9 | -35.9 | -35.5 | -34.7 | -33.4 |

Output amplitude in mVpp on the model at ff with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 397.3 | 397.3 | 397.3 | 397.4 | 397.4 | 394.8 |
| BP | 5.052 | 8.993 | 21.64 | 43.04 | 85.97 | 213.4 |
| HP | 0.04298 | 0.1166 | 0.6263 | 2.445 | 9.719 | 60.08 |

## Transistor points

THD in dBc.

| corner | frequency (MHz) | input (mVpp) | LP model | LP transistors | BP model | BP transistors | HP model | HP transistors |
|---|---|---|---|---|---|---|---|---|
| typ | 1 | 400 | -54.1 | -55.0 | -46.8 | -45.5 | -40.6 | -39.5 |
| typ | 1 | 200 | -60.1 | -60.8 | -52.9 | -51.5 | -46.9 | -45.4 |
| typ | 1 | 600 | -50.6 | -51.8 | -43.1 | -42.3 | -36.6 | -36.1 |
| typ | 5 | 400 | -46.3 | -39.3 | -44.2 | -37.1 | -37.7 | -31.0 |
| ff | 1 | 400 | -51.7 | -52.1 | -45.1 | -44.0 | -39.1 | -37.9 |

## Model against transistors

At typ, 1 MHz and 400 mVpp the model gives an LP THD of -54.08 dBc and the transistors -54.96 dBc, so the model reads 0.9 dB high. The second harmonic dominates both (model H2 -54.2, H3 -69.5, transistors H2 -55.0, H3 -100.6, in dBc). At the other transistor points the model reads 0.7 dB high at typ, 1 MHz and 200 mVpp, 1.3 dB high at typ, 1 MHz and 600 mVpp, 7.0 dB low at typ, 5 MHz and 400 mVpp and 0.4 dB high at ff, 1 MHz and 400 mVpp.

Well below f0 the integrators hold HP near VMID, so U1 forces its Y1 and Y3 terms to cancel while IN and LP swing in antiphase, and the even part of that sum sets the LP second harmonic. In the conveyor the Y1/Y2 and Y3/XS pairs then move their common modes in opposite directions, and the ratio of their transconductances follows. The model carries each input's own shape, fitted to a DC sweep of Y1 alone, and that ratio as kcm and kcm3, fitted over +-0.2 V to a DC sweep of Y1 with Y3 in antiphase (benches/model_dc.sp on the extracted ddcc, in the model_wake bench). X of the antiphase sweep against Y1, over the gain of Y1 alone, is the error that LP must take on to cancel it, so driving that curve with the input sine predicts the LP harmonics below f0. The model's U1 terms give its own curve in the same way. Over +-0.2 V the square term of the curve is 0.0223 per volt on transistors and 0.0222 on the model (typ, kcm 0.2907 per volt, kcm3 -0.004132 per cubic volt).

| input at 1 MHz (mVpp) | LP H2 predicted, transistors | LP H2 simulated, transistors | LP H2 predicted, model | LP H2 simulated, model |
|---|---|---|---|---|
| 200 | -59.0 | -60.8 | -59.0 | -60.1 |
| 400 | -53.1 | -55.0 | -53.1 | -54.2 |
| 600 | -49.8 | -51.8 | -49.8 | -50.9 |

Harmonics are in dBc.

The DC curves predict every simulated second harmonic at 1 MHz within 2.0 dB. The fit spans the linear input range (+-0.2 V), and the transistors' curve beyond it is not fitted. At 5 MHz BP and HP are no longer small against LP, so the DC curve does not apply there, and the gap at that point was not traced.

## Failures

Points that did not converge: none.

The model points worse than -40 dBc are given below by their input amplitudes in mVpp.

| corner | output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|
| typ | LP | none | none | none | none | none | none |
| typ | BP | none | none | none | none | none | none |
| typ | HP | none | 600 | 500, 600 | 500, 600 | 400, 500, 600 | 400, 500, 600 |
| ff | LP | none | none | none | none | none | none |
| ff | BP | none | none | none | none | none | 600 |
| ff | HP | 600 | 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 300, 400, 500, 600 |

Transistor points worse than -40 dBc:

- HP at typ, 1 MHz and 400 mVpp (-39.5 dBc)
- HP at typ, 1 MHz and 600 mVpp (-36.1 dBc)
- LP at typ, 5 MHz and 400 mVpp (-39.3 dBc)
- BP at typ, 5 MHz and 400 mVpp (-37.1 dBc)
- HP at typ, 5 MHz and 400 mVpp (-31.0 dBc)
- HP at ff, 1 MHz and 400 mVpp (-37.9 dBc)

## Run times

| step | wall time (s) |
|---|---|
| model bench at five corners | 126 |
| model points | 93 |
| thd bench at typ, transistors | 79 |
| thd bench at ff, transistors | 78 |
| transistors, 1 MHz, 200 mVpp | 71 |
| transistors, 1 MHz, 600 mVpp | 76 |
| transistors, 5 MHz, 400 mVpp | 108 |
