zapkhn core ac response of LP, BP and HP, the drawn core alone

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/ddcc.sp
.include ../spice/bias.sp
.include ../spice/core.sp
.include reference.sp

* device under test supplies
vavdd avdd 0 {vdd}

* mid-rail through 10 ohm
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* input through 1 kohm
vin in_source 0 dc 1.65 ac 1
rin in_source in 1k

* control pins at their ON levels through 1 kohm: enabled, boost off, clamps open
renh enh avdd 1k
renl enl 0 1k
rboosth boosth 0 1k
rboostl boostl avdd 1k
rholdh holdh 0 1k
rholdl holdl avdd 1k

xdut in lp bp hp vmid ibias avdd 0 enh enl boosth boostl holdh holdl core

* loads on a supply of their own, so the device is measured alone
vavdd_load avdd_load 0 {vdd}
renh_load enh_load avdd_load 1k
renl_load enl_load 0 1k
rboosth_load boosth_load 0 1k
rboostl_load boostl_load avdd_load 1k
rholdh_load holdh_load 0 1k
rholdl_load holdl_load avdd_load 1k

* LP, BP and HP each drive the IN pin of a complete second section
xreference_lp_section ibias_lp_section avdd_load reference reference
xlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp_section avdd_load 0 enh_load enl_load boosth_load boostl_load holdh_load holdl_load core
xreference_bp_section ibias_bp_section avdd_load reference reference
xbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp_section avdd_load 0 enh_load enl_load boosth_load boostl_load holdh_load holdl_load core
xreference_hp_section ibias_hp_section avdd_load reference reference
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp_section avdd_load 0 enh_load enl_load boosth_load boostl_load holdh_load holdl_load core

.control
op
ac dec 50 1k 200meg
let lp = v(lp) / v(in)
let bp = v(bp) / v(in)
let hp = v(hp) / v(in)
set wr_singlescale
set wr_vecnames
wrdata ac.txt lp bp hp
.endc

.end
