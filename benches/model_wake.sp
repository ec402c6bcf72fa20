zapkhn wake from EN on the Verilog-A model, sequencer in d_cosim, as the wake bench

.include reference.sp

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* 100 mV above mid-rail through 1 kohm
vin in_source 0 dc 1.75
rin in_source in 1k

* bench clock, reset and EN through 50 ohm and stdcell drivers on DVDD, two wakes as in the wake bench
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
.model zapkhn_seq d_cosim simulation="ivlng" sim_args=["./zapkhn_seq.vvp"] delay=100p
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p
xenable enable enable_dac dvdd 0 sg13g2_buf_2
xboost boost boost_dac dvdd 0 sg13g2_buf_2
xhold hold hold_n_dac dvdd 0 sg13g2_inv_2
xready ready ready_dac dvdd 0 sg13g2_buf_2
xready_load ready_load ready dvdd 0 sg13g2_buf_1

ndut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn_fit

* LP, BP and HP each drive the IN pin of a second section, held on
vlogic_high logic_high 0 {dvdd}
xreference_lp ibias_lp avdd reference reference
xreference_bp ibias_bp avdd reference reference
xreference_hp ibias_hp avdd reference reference
nlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp avdd dvdd 0 logic_high 0 0 lp_enable_rb lp_hold_rb zapkhn_fit
nbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp avdd dvdd 0 logic_high 0 0 bp_enable_rb bp_hold_rb zapkhn_fit
nhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp avdd dvdd 0 logic_high 0 0 hp_enable_rb hp_hold_rb zapkhn_fit

.control
pre_osdi zapkhn.osdi
tran 0.2n 1.79u
let en = v(en)
let ready = v(ready)
let lp = v(lp) - v(vmid)
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt en ready lp
.endc

.end
