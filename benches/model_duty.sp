zapkhn on/off duty cycle of the Verilog-A model without the sequencer

.include reference.sp

.param cycles=1000 period=20u width=2u delay=1u
* without tmax ngspice caps every step at the 1 ns print step, 20 million points for 1,000 cycles
.param tmax=20n
* Gear integration, because the trapezoidal rule leaves the EN driver ringing by +-10 mV while EN is low
.option method=gear
.csparam stop={delay + cycles * period} tmax={tmax}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* 100 mV above mid-rail through 1 kohm
vin in_source 0 dc 1.75
rin in_source in 1k

* EN through 50 ohm and a stdcell driver on DVDD, high for width in every period
ven en_source 0 pulse(0 {dvdd} {delay} 100p 100p {width - 100p} {period})
ren en_source en_pad 50
xen en en_pad dvdd 0 sg13g2_buf_2
* a gate load on EN, since the model's ENABLE pin has none
xen_load en_load en dvdd 0 sg13g2_buf_1

* without the sequencer ENABLE is EN, and BOOST and HOLD stay low
xdrive_boost boost 0 dvdd 0 sg13g2_buf_1
xdrive_hold hold 0 dvdd 0 sg13g2_buf_1
xread_enable read_enable enable_rb dvdd 0 sg13g2_buf_1
xread_hold read_hold hold_rb dvdd 0 sg13g2_buf_1

ndut in lp bp hp vmid ibias avdd dvdd 0 en boost hold enable_rb hold_rb zapkhn_free

* LP, BP and HP each drive the IN pin of a second section, held on from a supply of their own
vavdd_load avdd_load 0 {vdd}
vlogic_high logic_high 0 {dvdd}
xreference_lp ibias_lp avdd_load reference reference
xreference_bp ibias_bp avdd_load reference reference
xreference_hp ibias_hp avdd_load reference reference
nlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp avdd_load dvdd 0 logic_high 0 0 lp_enable_rb lp_hold_rb zapkhn_fit
nbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp avdd_load dvdd 0 logic_high 0 0 bp_enable_rb bp_hold_rb zapkhn_fit
nhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp avdd_load dvdd 0 logic_high 0 0 hp_enable_rb hp_hold_rb zapkhn_fit

.control
pre_osdi zapkhn.osdi
save en lp vmid vavdd#branch
tran 1n $&stop 0 $&tmax
let en = v(en)
let lp = v(lp) - v(vmid)
let iavdd = -i(vavdd)
* 10 digits repeat a time stamp past 10 ms, where steps after an edge fall below 1 ps
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata model_duty.txt en lp iavdd
.endc

.end
