# On/off duty cycle on the model

The Verilog-A model (model/zapkhn.va) was switched on and off by EN for 1,000 cycles at typ, with the terms that the model_wake bench fits at typ. Every figure below comes from one run of `python3 -m zapkhn.sweep duty`, which `make duty-cycle` calls and which writes this file. The file is generated, so it is not edited by hand.

## Bench

The deck is benches/model_duty.sp, run by ngspice 45 on one thread as one transient.

| item | setting |
|---|---|
| corner | typ (tt, AVDD 3.3 V, DVDD 1.2 V, 27 C), terms from `signoff sim signoff/zapkhn.toml model_wake --corner typ -j 1 --out build/duty/model_typ` |
| EN | 20 us period, high for 2 us (10 %), first rise at 1 us, 100 ps edges through 50 ohm and sg13g2_buf_2 on DVDD, loaded by a sg13g2_buf_1 input |
| model | sequenced=0, so ENABLE is EN and an internal ramp releases the HOLD clamps 260 ns after ENABLE rises |
| IN | VMID + 100 mV through 1 kohm |
| IBIAS | a PMOS mirror (benches/reference.sp) set by 20 uA for each section, its diode leg on a bench supply of its own and its output leg on the AVDD of the section that it feeds |
| loads | LP, BP and HP each drive the IN pin of a model section, held on from a supply of its own |
| steps | at most 20 ns (tmax), Gear integration |

READY is taken as EN rising + 480 ns, since no sequencer runs in this deck, which is the bound that the sequencer bench asserts; the sequencer raises it earlier. The LP error of a cycle is the distance of LP from that cycle's final value, the mean over the last 200 ns before EN falls, in percent of the step from LP at EN rising to that value.

When on, the model draws iq_on (1.98 mA) from AVDD, the iq bench's figure at typ less the 20 uA of the reference, and the reference's output leg adds its 20 uA through the IBIAS pin, which the model holds at 2.12 V (106 kohm). When off, the model draws iq_off (4 nA), set by hand near the pd bench's figure, which is taken at ff, where leakage is highest. The pin is then opened, so the output leg saturates against AVDD and passes only the pin's leakage (36 Gohm). The boost current is not modelled, so the mean current leaves out the wake boost.

## Results

| figure | value |
|---|---|
| cycles judged | 1,000 |
| worst LP error at READY | 0.002915 % (cycle 707) |
| mean LP error at READY | 0.002646 % |
| cycles above 1 % | 0 |
| LP error at READY, first cycle (from the operating point) | 0.002557 % |
| mean AVDD current over the last 1,000 periods | 200.09 uA |
| AVDD current, EN high, last cycle | 2.0000 mA |
| AVDD current, EN low, before the last cycle | 4.092 nA |
| transient points | 1,238,056 |
| wall time of the transient | 459 s |

| LP error at READY | cycles |
|---|---|
| 0 to 0.01 % | 1,000 |
| 0.01 to 0.1 % | 0 |
| 0.1 to 1 % | 0 |
| 1 % or more | 0 |
