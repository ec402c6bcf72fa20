zapkhn distortion of the Verilog-A model, loads as in a cascade

.include reference.sp

.param vpp=0.4 freq=1meg periods=2
* 1 ns steps put a whole number of samples in each period of every swept frequency
.param step=1n settle=1u
.csparam step={step} start={settle} stop={settle + periods / freq}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* sine through 1 kohm
vin in_source 0 dc 1.65 sin(1.65 {vpp / 2} {freq})
rin in_source in 1k

* held on through stdcell drivers: ENABLE high, BOOST and HOLD low
vlogic_high logic_high 0 {dvdd}
xdrive_enable enable logic_high dvdd 0 sg13g2_buf_1
xdrive_boost boost 0 dvdd 0 sg13g2_buf_1
xdrive_hold hold 0 dvdd 0 sg13g2_buf_1

ndut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn_fit

* LP, BP and HP each drive the IN pin of a second section
vavdd_load avdd_load 0 {vdd}
xreference_lp ibias_lp avdd_load reference reference
xreference_bp ibias_bp avdd_load reference reference
xreference_hp ibias_hp avdd_load reference reference
nlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp avdd_load dvdd 0 enable boost hold lp_enable_rb lp_hold_rb zapkhn_fit
nbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp avdd_load dvdd 0 enable boost hold bp_enable_rb bp_hold_rb zapkhn_fit
nhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp avdd_load dvdd 0 enable boost hold hp_enable_rb hp_hold_rb zapkhn_fit

.control
pre_osdi zapkhn.osdi
tran $&step $&stop $&start
let lp = v(lp) - v(vmid)
let bp = v(bp) - v(vmid)
let hp = v(hp) - v(vmid)
linearize lp bp hp
set wr_singlescale
set wr_vecnames
wrdata model_thd.txt lp bp hp
.endc

.end
