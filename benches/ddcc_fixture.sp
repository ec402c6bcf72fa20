* supplies, mid-rail, reference current and the second section that HP drives, for the
* benches of one ddcc; LP and BP are held by the benches' own sources

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/ddcc.sp
.include ../spice/bias.sp
.include ../spice/core.sp
.include reference.sp

vavdd avdd 0 {vdd}

* mid-rail through 10 ohm
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* HP drives the IN pin of a second section, on a supply of its own, its control pins at
* their ON levels through 1 kohm
vavdd_load avdd_load 0 {vdd}
xreference_load ibias_load avdd_load reference reference
renh_load enh_load avdd_load 1k
renl_load enl_load 0 1k
rboosth_load boosth_load 0 1k
rboostl_load boostl_load avdd_load 1k
rholdh_load holdh_load 0 1k
rholdl_load holdl_load avdd_load 1k
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_load avdd_load 0 enh_load enl_load boosth_load boostl_load holdh_load holdl_load core
