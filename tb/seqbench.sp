zapkhn sequencer bench, RTL and checker in d_cosim against the Verilog-A model

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include reference.sp

.param vdd=3.3
.param dvdd=1.2
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* mid-rail through 10 ohm
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* 100 mV above mid-rail through 1 kohm
vin in_source 0 dc 1.75
rin in_source in 1k

* clock through 50 ohm and a stdcell driver
vclk clk_source 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk_pad 50
xclk clk clk_pad dvdd 0 sg13g2_buf_2

* EN and RST_N from the checker, through 50 ohm and stdcell drivers
adrive [en_drive rst_drive] [en_source rst_source] to_dvdd
ren en_source en_pad 50
rrst rst_source rst_pad 50
xen en en_pad dvdd 0 sg13g2_buf_2
xrst rst_n rst_pad dvdd 0 sg13g2_buf_2

* sequencer and checker
abridge_in [clk rst_n en enable_rb_seq hold_rb_seq enable boost hold ready lp_flag]
+ [clk_d rst_n_d en_d enable_rb_d hold_rb_d enable_in boost_in hold_in ready_in lp_settled] to_logic
abench [clk_d rst_n_d en_d enable_rb_d hold_rb_d enable_in boost_in hold_in ready_in lp_settled]
+ [enable_d boost_d hold_n_d ready_d en_drive rst_drive
+ enable_rb_pass_d enable_rb_high_d hold_rb_pass_d hold_rb_high_d done_d] zapkhn_seq_bench
abridge_out [enable_d boost_d hold_n_d ready_d] [enable_dac boost_dac hold_n_dac ready_dac] to_dvdd
.model zapkhn_seq_bench d_cosim simulation="ivlng" sim_args=["./zapkhn_seq_bench.vvp"] delay=100p
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* output buffers and the READY load
xenable enable enable_dac dvdd 0 sg13g2_buf_2
xboost boost boost_dac dvdd 0 sg13g2_buf_2
xhold hold hold_n_dac dvdd 0 sg13g2_inv_2
xready ready ready_dac dvdd 0 sg13g2_buf_2
xready_load ready_load ready dvdd 0 sg13g2_buf_1

* device under test, the Verilog-A model of the macro
ndut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn_model
.model zapkhn_model zapkhn_va

* readback forcing between the model and the sequencer, (RB and PASS) or HIGH
abridge_force [enable_rb_pass_d enable_rb_high_d hold_rb_pass_d hold_rb_high_d]
+ [enable_rb_pass_dac enable_rb_high_dac hold_rb_pass_dac hold_rb_high_dac] to_dvdd
xenable_rb_pass enable_rb_pass enable_rb_pass_dac dvdd 0 sg13g2_buf_1
xenable_rb_high enable_rb_high enable_rb_high_dac dvdd 0 sg13g2_buf_1
xhold_rb_pass hold_rb_pass hold_rb_pass_dac dvdd 0 sg13g2_buf_1
xhold_rb_high hold_rb_high hold_rb_high_dac dvdd 0 sg13g2_buf_1
xenable_rb_force enable_rb_seq enable_rb enable_rb_pass enable_rb_high dvdd 0 sg13g2_a21o_1
xhold_rb_force hold_rb_seq hold_rb hold_rb_pass hold_rb_high dvdd 0 sg13g2_a21o_1

* LP, BP and HP each drive the IN pin of an enabled second section on supplies of its own
vavdd_load avdd_load 0 {vdd}
vdvdd_load dvdd_load 0 {dvdd}
xreference_lp_section ibias_lp_section avdd_load reference reference
xreference_bp_section ibias_bp_section avdd_load reference reference
xreference_hp_section ibias_hp_section avdd_load reference reference
nlp_section lp lp_lp bp_lp hp_lp vmid ibias_lp_section avdd_load dvdd_load 0 dvdd_load 0 0
+ enable_rb_lp hold_rb_lp zapkhn_model
nbp_section bp lp_bp bp_bp hp_bp vmid ibias_bp_section avdd_load dvdd_load 0 dvdd_load 0 0
+ enable_rb_bp hold_rb_bp zapkhn_model
nhp_section hp lp_hp bp_hp hp_hp vmid ibias_hp_section avdd_load dvdd_load 0 dvdd_load 0 0
+ enable_rb_hp hold_rb_hp zapkhn_model

* LP window comparator against a settled copy, which is enabled, never held and fed the same IN
* and VMID, so its LP stands at the final value that the model's DC gain gives
xreference_settled ibias_settled avdd_load reference reference
nsettled in lp_final bp_final hp_final vmid ibias_settled avdd_load dvdd_load 0 dvdd_load 0 0
+ enable_rb_final hold_rb_final zapkhn_model
blp_window lp_flag 0 v = abs(v(lp) - v(lp_final)) < 0.01 * abs(v(lp_final) - v(vmid)) ? {dvdd} : 0

* the checker raises DONE after its last case, and DONE reads low until it is driven
abridge_done [done_d] [done] to_flag
rdone done 0 1meg
.model to_flag dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p

.control
pre_osdi ./zapkhn.osdi
stop when v(done) > 0.5
tran 0.1n 30u
.endc

.end
