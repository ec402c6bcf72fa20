# THD sweep on the model

The LP, BP and HP distortion of the Verilog-A model (model/zapkhn.va) was swept over input amplitude and frequency at typ and at the corner where its LP THD at 1 MHz and 400 mVpp is highest, with a few points on transistors beside it. Every figure below comes from one run of `python3 -m zapkhn.sweep thd`, which `make sweep-thd` calls and which writes this file and doc/sweep_thd.png. The file is generated, so it is not edited by hand.

## Runs

The model's terms at each corner were fitted by the model bench (`signoff sim signoff/zapkhn.toml model --corner CORNER -j 1 --out build/sweep/model_CORNER`), which fits them to the extracted ddcc and the kit's passives. The model deck, benches/model_thd.sp, feeds a sine around 1.65 V through 1 kohm, holds ENABLE high and BOOST and HOLD low through stdcell drivers on DVDD, and loads LP, BP and HP each with the IN pin of a model section. It runs with 1 ns steps, settles for 1 us and then records a whole number of periods (at least two, and at least 2 us). THD counts harmonics 2 to 9 over that record.

The transistor points come from the thd bench (`signoff sim signoff/zapkhn.toml thd --corner CORNER -j 1 --out build/sweep/thd_CORNER`), with the core extracted and the level shifters and drivers from their schematics. The 1 MHz, 400 mVpp points are that bench's own runs. The others are copies of its run deck at typ in which only the source line was changed. ngspice 45 ran every deck on one thread.

## LP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -57.6 | -57.7 | -57.7 | -57.8 | -58.5 | -65.1 |
| 200 | -51.6 | -51.6 | -51.7 | -51.8 | -52.5 | -59.0 |
| 300 | -48.1 | -48.1 | -48.1 | -48.3 | -48.9 | -55.4 |
| 400 | -45.6 | -45.6 | -45.6 | -45.7 | -46.3 | -52.7 |
| 500 | -43.6 | -43.6 | -43.6 | -43.8 | -44.3 | -50.6 |
| 600 | -42.0 | -42.0 | -42.0 | -42.1 | -42.6 | -48.8 |

## BP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -51.6 | -51.6 | -51.7 | -51.8 | -52.2 | -56.5 |
| 200 | -45.6 | -45.6 | -45.6 | -45.7 | -46.1 | -50.3 |
| 300 | -42.1 | -42.1 | -42.1 | -42.2 | -42.5 | -46.6 |
| 400 | -39.5 | -39.5 | -39.6 | -39.6 | -39.9 | -43.7 |
| 500 | -37.6 | -37.6 | -37.6 | -37.6 | -37.8 | -41.4 |
| 600 | -36.0 | -36.0 | -36.0 | -35.9 | -36.0 | -39.4 |

## HP THD at typ

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -45.6 | -45.6 | -45.7 | -45.8 | -46.2 | -50.5 |
| 200 | -39.6 | -39.6 | -39.6 | -39.7 | -40.1 | -44.1 |
| 300 | -36.1 | -36.1 | -36.1 | -36.1 | -36.3 | -40.1 |
| 400 | -33.6 | -33.6 | -33.5 | -33.5 | -33.5 | -36.9 |
| 500 | -31.6 | -31.6 | -31.6 | -31.4 | -31.3 | -34.3 |
| 600 | -30.0 | -30.0 | -29.9 | -29.7 | -29.3 | -32.0 |

Output amplitude in mVpp on the model at typ with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 400 | 400 | 399.7 | 398.8 | 394.9 | 367.5 |
| BP | 6.1 | 12.2 | 30.47 | 60.8 | 120.4 | 279.8 |
| HP | 0.03471 | 0.1388 | 0.8669 | 3.459 | 13.69 | 79.26 |

At 1 MHz and 400 mVpp BP reads 6.1 dB and HP 12.2 dB above LP. Below f0 they follow the first and second derivative of LP, which raise its second harmonic by 6 and 12 dB against the fundamental. Far below f0 both outputs are small, so their THD is taken against a small fundamental.

![LP THD against input amplitude at typ, Verilog-A model and transistors](../sweep_thd.png)

## Worst corner

| corner | model LP THD at 1 MHz, 400 mVpp (dBc) |
|---|---|
| typ | -45.74 |
| ss | -44.63 |
| ff | -48.30 |
| ss_hot | -54.22 |
| ff_cold | -39.16 |

The highest is ff_cold, where the whole sweep was repeated below.

## LP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -51.0 | -51.0 | -51.0 | -51.3 | -52.4 | -63.6 |
| 200 | -44.9 | -44.9 | -45.0 | -45.3 | -46.3 | -57.6 |
| 300 | -41.4 | -41.4 | -41.5 | -41.7 | -42.8 | -54.0 |
| 400 | -38.9 | -38.9 | -38.9 | -39.2 | -40.2 | -51.4 |
| 500 | -36.9 | -36.9 | -36.9 | -37.2 | -38.2 | -49.4 |
| 600 | -35.2 | -35.3 | -35.3 | -35.5 | -36.5 | -47.8 |

## BP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -44.9 | -44.9 | -45.0 | -45.2 | -46.0 | -52.9 |
| 200 | -38.9 | -38.9 | -39.0 | -39.1 | -39.9 | -46.8 |
| 300 | -35.4 | -35.4 | -35.4 | -35.6 | -36.3 | -43.1 |
| 400 | -32.8 | -32.8 | -32.9 | -33.0 | -33.7 | -40.4 |
| 500 | -30.9 | -30.9 | -30.9 | -31.0 | -31.6 | -38.1 |
| 600 | -29.2 | -29.2 | -29.2 | -29.3 | -29.8 | -36.3 |

## HP THD at ff_cold

THD in dBc on the model, by input amplitude and frequency.

| input (mVpp) | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| 100 | -38.9 | -39.0 | -39.0 | -39.2 | -40.0 | -46.9 |
| 200 | -32.9 | -32.9 | -33.0 | -33.1 | -33.9 | -40.6 |
| 300 | -29.4 | -29.4 | -29.4 | -29.5 | -30.1 | -36.7 |
| 400 | -26.8 | -26.8 | -26.8 | -26.9 | -27.4 | -33.8 |
| 500 | -24.9 | -24.9 | -24.8 | -24.8 | -25.1 | -31.3 |
| 600 | -23.2 | -23.2 | -23.2 | -23.1 | -23.2 | -29.2 |

Output amplitude in mVpp on the model at ff_cold with 400 mVpp in:

| output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|
| LP | 400.1 | 400 | 399.6 | 397.9 | 391 | 343.9 |
| BP | 7.228 | 14.45 | 36.09 | 71.86 | 141.2 | 310.2 |
| HP | 0.04864 | 0.1945 | 1.214 | 4.834 | 18.98 | 103.8 |

## Transistor points

THD in dBc.

| corner | frequency (MHz) | input (mVpp) | LP model | LP transistors | BP model | BP transistors | HP model | HP transistors |
|---|---|---|---|---|---|---|---|---|
| typ | 1 | 400 | -45.7 | -39.0 | -39.6 | -31.3 | -33.5 | -25.0 |
| typ | 1 | 200 | -51.8 | -47.8 | -45.7 | -39.6 | -39.7 | -33.5 |
| typ | 1 | 600 | -42.1 | -29.2 | -35.9 | -21.7 | -29.7 | -13.2 |
| typ | 5 | 400 | -52.7 | -39.6 | -43.7 | -35.4 | -36.9 | -28.1 |
| ff_cold | 1 | 400 | -39.2 | -37.8 | -33.0 | -30.2 | -26.9 | -23.6 |

## Model against transistors

At typ, 1 MHz and 400 mVpp the model gives an LP THD of -45.74 dBc and the transistors -39.04 dBc, so the model reads 6.7 dB low. The second harmonic dominates both (model H2 -45.8, H3 -66.1, transistors H2 -39.1, H3 -74.5, in dBc). At the other transistor points the model reads 4.0 dB low at typ, 1 MHz and 200 mVpp, 12.9 dB low at typ, 1 MHz and 600 mVpp, 13.1 dB low at typ, 5 MHz and 400 mVpp and 1.4 dB low at ff_cold, 1 MHz and 400 mVpp.

Well below f0 the integrators hold HP near VMID, so U1 forces its Y1 and Y3 terms to cancel while IN and LP swing in antiphase, and the even part of that sum sets the LP second harmonic. The model gives each Y input its own shape with one even term, fitted to a DC sweep of Y1 alone, and adds them. In the conveyor the Y1/Y2 and Y3/XS pairs then move their common modes in opposite directions, which a sweep of one input never does. benches/ddcc_antiphase.sp sweeps Y1 and Y3 of the extracted ddcc in antiphase at typ. Its X against Y1, over the gain of Y1 alone, is the error that LP must take on to cancel it, so driving that curve with the input sine predicts the LP harmonics below f0. The model's U1 terms give its own curve in the same way. Over +-0.2 V the square term of the curve is 0.1107 per volt on transistors and 0.0520 on the model.

| input at 1 MHz (mVpp) | LP H2 predicted, transistors | LP H2 simulated, transistors | LP H2 predicted, model | LP H2 simulated, model |
|---|---|---|---|---|
| 200 | -47.4 | -47.8 | -51.6 | -51.8 |
| 400 | -38.7 | -39.1 | -45.7 | -45.8 |
| 600 | -29.0 | -29.5 | -42.3 | -42.2 |

Harmonics are in dBc.

The DC curves predict every simulated second harmonic at 1 MHz within 0.5 dB, so the gap below f0 comes from the interaction of the two input pairs, which the model does not carry. The transistors' curve steepens with amplitude and the model's does not, so the gap widens with amplitude. Its likely source is the common-mode dependence of each pair's transconductance (its 1 um tail and the body effect of its devices), which these runs do not isolate. Fitting the model's shape to the antiphase sweep, or giving it a Y1-Y3 cross term, would close the gap below f0. At 5 MHz BP and HP are no longer small against LP, so the DC curve does not apply there, and the gap at that point was not traced.

## Failures

Points that did not converge: none.

The model points worse than -40 dBc are given below by their input amplitudes in mVpp.

| corner | output | 0.1 MHz | 0.2 MHz | 0.5 MHz | 1 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|
| typ | LP | none | none | none | none | none | none |
| typ | BP | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 600 |
| typ | HP | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 300, 400, 500, 600 | 400, 500, 600 |
| ff_cold | LP | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 400, 500, 600 | 500, 600 | none |
| ff_cold | BP | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 200, 300, 400, 500, 600 | 500, 600 |
| ff_cold | HP | 100, 200, 300, 400, 500, 600 | 100, 200, 300, 400, 500, 600 | 100, 200, 300, 400, 500, 600 | 100, 200, 300, 400, 500, 600 | 100, 200, 300, 400, 500, 600 | 300, 400, 500, 600 |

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
| model bench at five corners | 888 |
| model points | 108 |
| thd bench at typ, transistors | 106 |
| thd bench at ff_cold, transistors | 740 |
| transistors, 1 MHz, 200 mVpp | 111 |
| transistors, 1 MHz, 600 mVpp | 111 |
| transistors, 5 MHz, 400 mVpp | 121 |
| antiphase ddcc sweep | 4 |
