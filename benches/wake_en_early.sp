zapkhn wake with EN raised before AVDD, DVDD up, AVDD ramped from 0.3 to 1.3 us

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

* DVDD up, AVDD and everything referred to it ramped together
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 pwl(0 0 0.3u 0 1.3u {vdd})
vmid_source vmid_source 0 pwl(0 0 0.3u 0 1.3u 1.65)
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own that ramps with AVDD
vreference reference 0 pwl(0 0 0.3u 0 1.3u {vdd})
xreference ibias avdd reference reference
vin in_source 0 pwl(0 0 0.3u 0 1.3u 1.75)
rin in_source in 1k

* second sections as loads, on supplies of their own that ramp with AVDD
vavdd_load avdd_load 0 pwl(0 0 0.3u 0 1.3u {vdd})
vdvdd_load dvdd_load 0 {dvdd}
xreference_section ibias_section avdd_load reference reference
xreference_bp_section ibias_bp_section avdd_load reference reference
xreference_hp_section ibias_hp_section avdd_load reference reference
xsection lp lp2 bp2 hp2 vmid ibias_section avdd_load dvdd_load 0 dvdd_load 0 0 section_enable_rb section_hold_rb zapkhn
xbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp_section avdd_load dvdd_load 0 dvdd_load 0 0 bp_section_enable_rb bp_section_hold_rb zapkhn
xhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp_section avdd_load dvdd_load 0 dvdd_load 0 0 hp_section_enable_rb hp_section_hold_rb zapkhn

* bench clock, reset and EN through 50 ohm and stdcell drivers on DVDD
vclk clk_source 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
vrst rst_source 0 pwl(0 0 41n 0 41.1n {dvdd})
ven en_source 0 pwl(0 0 101n 0 101.1n {dvdd})
rclk clk_source clk_pad 50
rrst rst_source rst_pad 50
ren en_source en_pad 50
xclk clk clk_pad dvdd 0 sg13g2_buf_2
xrst rst_n rst_pad dvdd 0 sg13g2_buf_2
xen en en_pad dvdd 0 sg13g2_buf_2

* sequencer
abridge_in [clk rst_n en enable_rb hold_rb] [clk_d rst_n_d en_d enable_rb_d hold_rb_d] to_logic
aseq [clk_d rst_n_d en_d enable_rb_d hold_rb_d] [enable_d boost_d hold_n_d ready_d] zapkhn_seq
* every bridge output is low in OFF, HOLD from the bridge inverted
abridge_out [enable_d boost_d hold_n_d ready_d] [enable_dac boost_dac hold_n_dac ready_dac] to_dvdd
.model zapkhn_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zapkhn_seq.vvp"] delay=100p
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p
xenable enable enable_dac dvdd 0 sg13g2_buf_2
xboost boost boost_dac dvdd 0 sg13g2_buf_2
xhold hold hold_n_dac dvdd 0 sg13g2_inv_2
xready ready ready_dac dvdd 0 sg13g2_buf_2
xready_load ready_load ready dvdd 0 sg13g2_buf_1

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.save v(en) v(boost) v(hold) v(ready) v(lp) v(vmid) v(avdd) v(enable_rb)
.save v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbnc) v(xdut.xcore.vbpc)

.control
tran 0.2n 2.4u
let half = 0.6
meas tran ready_at when v(ready)=half rise=1
meas tran avdd_at_ready find v(avdd) at=ready_at
meas tran enable_rb_low_at when v(enable_rb)=half fall=1
meas tran avdd_at_start find v(avdd) at=enable_rb_low_at
let ready_us = ready_at * 1e6
print ready_us avdd_at_ready avdd_at_start
let en = v(en)
let boost = v(boost)
let hold = v(hold)
let ready = v(ready)
let lp = v(lp) - v(vmid)
let vbn = v(xdut.xcore.vbn)
let vbp = v(xdut.xcore.vbp)
let vbnc = v(xdut.xcore.vbnc)
let vbpc = v(xdut.xcore.vbpc)
set wr_singlescale
set wr_vecnames
wrdata wake.txt en boost hold ready lp vbn vbp vbnc vbpc
.endc

.end
