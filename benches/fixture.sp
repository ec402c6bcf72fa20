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



* device under test supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* mid-rail through 10 ohm, reference current with 10 Mohm beside it
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10
iibias 0 ibias 20u
ribias ibias 0 10meg

* loads on supplies of their own, so the device is measured alone
vavdd_load avdd_load 0 {vdd}
vdvdd_load dvdd_load 0 {dvdd}

* LP drives the IN pin of a complete second section
iibias_section 0 ibias_section 20u
xsection lp lp2 bp2 hp2 vmid ibias_section avdd_load dvdd_load 0 dvdd_load 0 0 section_enable_rb section_hold_rb zapkhn

* BP and HP each drive the IN pin of a complete second section
iibias_bp_section 0 ibias_bp_section 20u
xbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp_section avdd_load dvdd_load 0 dvdd_load 0 0 bp_section_enable_rb bp_section_hold_rb zapkhn
iibias_hp_section 0 ibias_hp_section 20u
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp_section avdd_load dvdd_load 0 dvdd_load 0 0 hp_section_enable_rb hp_section_hold_rb zapkhn
