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

.param vdd=3.3
.param dvdd=1.2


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

* BP and HP each drive the Y1 gate of a powered ddcc wired as an integrator
iibias_gate 0 ibias_gate 20u
xbias_gate ibias_gate gate_vbn gate_vbp gate_vbnc gate_vbpc avdd_load 0 avdd_load 0 0 avdd_load bias
xgate_bp bp gate_bp_z vmid gate_bp_x gate_bp_x gate_bp_z avdd_load 0 gate_vbn gate_vbp gate_vbnc gate_vbpc avdd_load 0 ddcc
xgate_bp_r gate_bp_x vmid 0 rppd w=2u l=19.07u b=0
xgate_bp_c gate_bp_z 0 cap_cmim w=47.6u l=47.6u
xgate_hp hp gate_hp_z vmid gate_hp_x gate_hp_x gate_hp_z avdd_load 0 gate_vbn gate_vbp gate_vbnc gate_vbpc avdd_load 0 ddcc
xgate_hp_r gate_hp_x vmid 0 rppd w=2u l=19.07u b=0
xgate_hp_c gate_hp_z 0 cap_cmim w=47.6u l=47.6u
