zapkhn wake from EN, whole circuit with the sequencer in d_cosim

.include fixture.sp

* 100 mV above mid-rail through 1 kohm
vin in_source 0 dc 1.75
rin in_source in 1k

* bench clock, reset and EN through 50 ohm and stdcell drivers on DVDD
* EN rises 1 ns after a clock edge, the slowest phase, in both wakes, the first three clocks after RST_N
* the 200 ns OFF between them is a short duty-cycle gap of ten clocks, in which the ENABLE
* readback reads low and LP and the bias lines reach their OFF levels
vclk clk_source 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
vrst rst_source 0 pwl(0 0 41n 0 41.1n {dvdd})
ven en_source 0 pwl(0 0 111n 0 111.1n {dvdd} 851n {dvdd} 851.1n 0 1051n 0 1051.1n {dvdd})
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

.save v(en) v(boost) v(hold) v(ready) v(lp) v(vmid)
.save v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbnc) v(xdut.xcore.vbpc)

.control
tran 0.2n 1.79u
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
