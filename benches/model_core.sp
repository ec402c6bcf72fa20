zapkhn ac response of the core on transistors, loads as in a cascade, for the model comparison

.include reference.sp

vavdd avdd 0 {vdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* input through 1 kohm
vin in_source 0 dc 1.65 ac 1
rin in_source in 1k

* core held on: ENH ENL BOOSTH BOOSTL HOLDH HOLDL
xdut in lp bp hp vmid ibias avdd 0 avdd 0 0 avdd 0 avdd core

* LP, BP and HP each drive the IN pin of a second section
vavdd_load avdd_load 0 {vdd}
xreference_lp ibias_lp avdd_load reference reference
xreference_bp ibias_bp avdd_load reference reference
xreference_hp ibias_hp avdd_load reference reference
xlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp avdd_load 0 avdd_load 0 0 avdd_load 0 avdd_load core
xbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp avdd_load 0 avdd_load 0 0 avdd_load 0 avdd_load core
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp avdd_load 0 avdd_load 0 0 avdd_load 0 avdd_load core

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 200meg
let lp = v(lp) / v(in)
wrdata model_core.txt lp
.endc

.end
