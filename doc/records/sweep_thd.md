# THD sweep on the model

The LP, BP and HP distortion of the Verilog-A model (model/zapkhn.va) was swept over input amplitude and frequency at typ and at the corner where its LP THD at 1 MHz and 400 mVpp is highest, with a few points on transistors beside it. Every figure below comes from one run of `python3 -m zapkhn.sweep thd`, which `make sweep-thd` calls and which writes this file and doc/sweep_thd.png. The file is generated, so it is not edited by hand.

## Runs

The model's terms at each corner were fitted by the model_wake bench (`signoff sim signoff/zapkhn.toml model_wake --corner CORNER -j 1 --out build/sweep/model_CORNER`), which fits them, large-signal shape included, to the extracted ddcc and the kit's passives. The model deck, benches/model_thd.sp, feeds a sine around 1.65 V through 1 kohm, holds ENABLE high and BOOST and HOLD low through stdcell drivers on DVDD, and loads LP, BP and HP each with the IN pin of a model section. It runs with 1 ns steps, settles for 1 us and then records a whole number of periods (at least two, and at least 2 us). THD counts harmonics 2 to 9 over that record.

The transistor points come from the thd bench (`signoff sim signoff/zapkhn.toml thd --corner CORNER -j 1 --out build/sweep/thd_CORNER`), with the core extracted and the level shifters and drivers from their schematics. The 1 MHz, 400 mVpp points are that bench's own runs. The others are copies of its run deck at typ in which only the source line was changed. ngspice 45 ran every deck on one thread.

## LP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -54.5 | -54.5 | -54.5 | -54.7 | -55.4 | -63.2 |
| 200 | -47.5 | -47.5 | -47.6 | -47.7 | -48.4 | -55.9 |
| 300 | -42.7 | -42.7 | -42.7 | -42.8 | -43.5 | -50.7 |
| 400 | -38.6 | -38.6 | -38.6 | -38.7 | -39.3 | -46.3 |
| 500 | -34.9 | -34.9 | -35.0 | -35.1 | -35.6 | -42.4 |
| 600 | -31.6 | -31.6 | -31.6 | -31.7 | -32.2 | -39.0 |

## BP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -48.4 | -48.4 | -48.5 | -48.6 | -49.1 | -53.6 |
| 200 | -41.5 | -41.5 | -41.5 | -41.6 | -42.1 | -46.6 |
| 300 | -36.6 | -36.6 | -36.6 | -36.7 | -37.2 | -41.6 |
| 400 | -32.4 | -32.4 | -32.5 | -32.6 | -33.0 | -37.4 |
| 500 | -28.7 | -28.7 | -28.7 | -28.8 | -29.2 | -33.7 |
| 600 | -25.3 | -25.3 | -25.3 | -25.4 | -25.8 | -30.4 |

## HP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -42.4 | -42.4 | -42.5 | -42.6 | -43.1 | -47.6 |
| 200 | -35.4 | -35.4 | -35.5 | -35.6 | -36.0 | -40.5 |
| 300 | -30.4 | -30.4 | -30.4 | -30.5 | -31.0 | -35.4 |
| 400 | -26.0 | -26.0 | -26.0 | -26.1 | -26.6 | -31.1 |
| 500 | -22.0 | -22.0 | -22.0 | -22.1 | -22.7 | -27.3 |
| 600 | -18.3 | -18.3 | -18.3 | -18.5 | -19.1 | -23.9 |

Output amplitude in mVpp on the model at typ with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 400.2 | 400.2 | 399.9 | 398.9 | 395.1 | 367.6 |
| BP | 6.103 | 12.2 | 30.49 | 60.83 | 120.5 | 279.9 |
| HP | 0.03472 | 0.1389 | 0.8673 | 3.46 | 13.7 | 79.3 |

At 1 MHz and 400 mVpp BP reads 6.2 dB and HP 12.6 dB above LP. Below f0 they follow the first and second derivative of LP, which raise its second harmonic by 6 and 12 dB against the fundamental. Far below f0 both outputs are small, so their THD is taken against a small fundamental.

![LP THD against input amplitude at typ, Verilog-A model and transistors](../sweep_thd.png)

## Worst corner

| corner | model LP THD at 1 MHz, 400 mVpp (dBc) |
|---|---|
| typ | -38.73 |
| ss | -37.98 |
| ff | -39.41 |
| ss_hot | -40.04 |
| ff_cold | -37.20 |

The highest is ff_cold, where the whole sweep was repeated below.

## LP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -54.4 | -54.4 | -54.4 | -54.6 | -55.4 | -63.3 |
| 200 | -47.0 | -47.0 | -47.1 | -47.2 | -48.0 | -56.4 |
| 300 | -41.6 | -41.6 | -41.7 | -41.8 | -42.5 | -51.5 |
| 400 | -37.0 | -37.0 | -37.1 | -37.2 | -37.9 | -47.4 |
| 500 | -32.9 | -32.9 | -33.0 | -33.1 | -33.9 | -43.8 |
| 600 | -29.2 | -29.2 | -29.3 | -29.4 | -30.2 | -40.6 |

## BP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -48.3 | -48.3 | -48.4 | -48.5 | -49.2 | -55.5 |
| 200 | -41.0 | -41.0 | -41.0 | -41.1 | -41.8 | -48.1 |
| 300 | -35.5 | -35.5 | -35.5 | -35.7 | -36.3 | -42.8 |
| 400 | -30.8 | -30.8 | -30.8 | -31.0 | -31.6 | -38.4 |
| 500 | -26.6 | -26.6 | -26.7 | -26.8 | -27.5 | -34.5 |
| 600 | -22.8 | -22.8 | -22.8 | -23.0 | -23.8 | -31.0 |

## HP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -42.3 | -42.3 | -42.4 | -42.5 | -43.2 | -49.4 |
| 200 | -34.8 | -34.8 | -34.9 | -35.0 | -35.6 | -41.9 |
| 300 | -29.1 | -29.1 | -29.2 | -29.3 | -29.9 | -36.4 |
| 400 | -24.1 | -24.1 | -24.2 | -24.3 | -25.1 | -31.8 |
| 500 | -19.6 | -19.6 | -19.7 | -19.9 | -20.8 | -27.8 |
| 600 | -15.5 | -15.5 | -15.6 | -15.9 | -17.0 | -24.4 |

Output amplitude in mVpp on the model at ff_cold with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 400.3 | 400.2 | 399.7 | 398 | 391.1 | 343.9 |
| BP | 7.231 | 14.46 | 36.1 | 71.89 | 141.3 | 310.2 |
| HP | 0.04866 | 0.1946 | 1.214 | 4.836 | 18.99 | 103.8 |

## Transistor points

THD in dBc.

| corner | frequency (MHz) | input (mVpp) | LP model | LP transistors | BP model | BP transistors | HP model | HP transistors |
|---|---|---|---|---|---|---|---|---|
| typ | 1 | 400 | -38.7 | -39.0 | -32.6 | -31.3 | -26.1 | -25.0 |
| typ | 1 | 200 | -47.7 | -47.8 | -41.6 | -39.6 | -35.6 | -33.5 |
| typ | 1 | 600 | -31.7 | -29.2 | -25.4 | -21.7 | -18.5 | -13.2 |
| typ | 5 | 400 | -46.3 | -39.6 | -37.4 | -35.4 | -31.1 | -28.1 |
| ff_cold | 1 | 400 | -37.2 | -37.8 | -31.0 | -30.2 | -24.3 | -23.6 |

## Model against transistors

At typ, 1 MHz and 400 mVpp the model gives an LP THD of -38.73 dBc and the transistors -39.04 dBc, so the model reads 0.3 dB high. The second harmonic dominates both (model H2 -38.8, H3 -65.0, transistors H2 -39.1, H3 -74.5, in dBc). At the other transistor points the model reads 0.0 dB high at typ, 1 MHz and 200 mVpp, 2.5 dB low at typ, 1 MHz and 600 mVpp, 6.7 dB low at typ, 5 MHz and 400 mVpp and 0.6 dB high at ff_cold, 1 MHz and 400 mVpp.

Well below f0 the integrators hold HP near VMID, so U1 forces its Y1 and Y3 terms to cancel while IN and LP swing in antiphase, and the even part of that sum sets the LP second harmonic. In the conveyor the Y1/Y2 and Y3/XS pairs then move their common modes in opposite directions, and the ratio of their transconductances follows. The model carries each input's own shape, fitted to a DC sweep of Y1 alone, and that ratio as kcm and kcm3, fitted over +-0.2 V to a DC sweep of Y1 with Y3 in antiphase (benches/model_dc.sp on the extracted ddcc, in the model_wake bench). X of the antiphase sweep against Y1, over the gain of Y1 alone, is the error that LP must take on to cancel it, so driving that curve with the input sine predicts the LP harmonics below f0. The model's U1 terms give its own curve in the same way. Over +-0.2 V the square term of the curve is 0.1107 per volt on transistors and 0.1106 on the model (typ, kcm 0.02059 per volt, kcm3 1.104 per cubic volt).

| input at 1 MHz (mVpp) | LP H2 predicted, transistors | LP H2 simulated, transistors | LP H2 predicted, model | LP H2 simulated, model |
|---|---|---|---|---|
| 200 | -47.4 | -47.8 | -47.6 | -47.7 |
| 400 | -38.7 | -39.1 | -38.7 | -38.8 |
| 600 | -29.0 | -29.5 | -32.0 | -31.8 |

Harmonics are in dBc.

The DC curves predict every simulated second harmonic at 1 MHz within 0.5 dB. The fit spans the linear input range (+-0.2 V), and the transistors' curve beyond it is not fitted. At 5 MHz BP and HP are no longer small against LP, so the DC curve does not apply there, and the gap at that point was not traced.

## Failures

Points that did not converge: none.

The model points worse than -40 dBc are given below by their input amplitudes in mVpp.

| corner | output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|
| typ | LP | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 600 |
| typ | BP | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 400, 500, 600 |
| typ | HP | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 300, 400, 500, 600 |
| ff_cold | LP | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | none |
| ff_cold | BP | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 300, 400, 500, 600 | 400, 500, 600 |
| ff_cold | HP | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 300, 400, 500, 600 |

Transistor points worse than -40 dBc:

- LP at typ, 1 MHz and 400 mVpp (-39.0 dBc)
- BP at typ, 1 MHz and 400 mVpp (-31.3 dBc)
- HP at typ, 1 MHz and 400 mVpp (-25.0 dBc)
- BP at typ, 1 MHz and 200 mVpp (-39.6 dBc)
- HP at typ, 1 MHz and 200 mVpp (-33.5 dBc)
- LP at typ, 1 MHz and 600 mVpp (-29.2 dBc)
- BP at typ, 1 MHz and 600 mVpp (-21.7 dBc)
- HP at typ, 1 MHz and 600 mVpp (-13.2 dBc)
- LP at typ, 5 MHz and 400 mVpp (-39.6 dBc)
- BP at typ, 5 MHz and 400 mVpp (-35.4 dBc)
- HP at typ, 5 MHz and 400 mVpp (-28.1 dBc)
- LP at ff_cold, 1 MHz and 400 mVpp (-37.8 dBc)
- BP at ff_cold, 1 MHz and 400 mVpp (-30.2 dBc)
- HP at ff_cold, 1 MHz and 400 mVpp (-23.6 dBc)

## Run times

| step | wall time (s) |
|---|---|
| model bench at five corners | 164 |
| model points | 85 |
| thd bench at typ, transistors | 83 |
| thd bench at ff_cold, transistors | 646 |
| transistors, 1 MHz, 200 mVpp | 82 |
| transistors, 1 MHz, 600 mVpp | 80 |
| transistors, 5 MHz, 400 mVpp | 91 |
