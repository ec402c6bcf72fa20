zapkhn ac response of the Verilog-A model, loads as in a cascade

.include reference.sp

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* input through 1 kohm
vin in_source 0 dc 1.65 ac 1
rin in_source in 1k

* held on: ENABLE high, BOOST and HOLD low
venable enable 0 {dvdd}
vboost boost 0 0
vhold hold 0 0
ndut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn_fit

* LP, BP and HP each drive the IN pin of a second section
xreference_lp ibias_lp avdd reference reference
xreference_bp ibias_bp avdd reference reference
xreference_hp ibias_hp avdd reference reference
nlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp avdd dvdd 0 enable boost hold lp_enable_rb lp_hold_rb zapkhn_fit
nbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp avdd dvdd 0 enable boost hold bp_enable_rb bp_hold_rb zapkhn_fit
nhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp avdd dvdd 0 enable boost hold hp_enable_rb hp_hold_rb zapkhn_fit

.control
pre_osdi zapkhn.osdi
set wr_singlescale
set wr_vecnames
ac dec 50 1k 200meg
let lp = v(lp) / v(in)
wrdata model_filter.txt lp
.endc

.end
