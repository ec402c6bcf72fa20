zapkhn R1 R2 C1 C2 and the open HOLD clamps of the core, the kit's devices at the corner

* the core's rppd and cap_cmim follow, their nets prefixed with p_, then its clamps with h_
vp_hp p_hp 0 dc 1.70
vp_x2 p_x2 0 dc 1.70
vp_vmid p_vmid 0 dc 1.60
* the series leads and capacitors, driven from the integrator nodes
vp_bp p_bpz 0 dc 1.65 ac 1
vp_lp p_lpz 0 dc 1.65 ac 1

* clamps open, on the capacitor plates
vh_bp h_bp 0 dc 1.65 ac 1
vh_lp h_lp 0 dc 1.65 ac 1
vh_vmid h_vmid 0 dc 1.65
vh_avdd h_avdd 0 dc {vdd}
vh_holdh h_holdh 0 dc 0
vh_holdl h_holdl 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
op
let r1 = 0.1 / (-i(vp_hp))
let r2 = 0.1 / (-i(vp_x2))
print r1 r2
ac lin 3 11meg 11.5meg
let z1 = 1 / (-i(vp_bp))
let z2 = 1 / (-i(vp_lp))
let yh1 = -i(vh_bp)
let yh2 = -i(vh_lp)
wrdata model_passives.txt z1 z2 yh1 yh2
.endc

.end
