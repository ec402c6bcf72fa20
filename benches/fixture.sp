* supplies, mid-rail, reference current and the second-section loads of the device under test

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ddcc.sp
.include ../spice/bias.sp
.include ../spice/lshift.sp
.include ../spice/core.sp
.include ../spice/zapkhn.sp
.include reference.sp

* device under test supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* mid-rail through 10 ohm
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* loads on supplies of their own, so the device is measured alone
vavdd_load avdd_load 0 {vdd}
vdvdd_load dvdd_load 0 {dvdd}

* LP drives the IN pin of a complete second section
xreference_section ibias_section avdd_load reference reference
xsection lp lp2 bp2 hp2 vmid ibias_section avdd_load dvdd_load 0 dvdd_load 0 0 section_enable_rb section_hold_rb zapkhn

* BP and HP each drive the IN pin of a complete second section
xreference_bp_section ibias_bp_section avdd_load reference reference
xbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp_section avdd_load dvdd_load 0 dvdd_load 0 0 bp_section_enable_rb bp_section_hold_rb zapkhn
xreference_hp_section ibias_hp_section avdd_load reference reference
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp_section avdd_load dvdd_load 0 dvdd_load 0 0 hp_section_enable_rb hp_section_hold_rb zapkhn
