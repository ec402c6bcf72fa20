zapkhn wake sequencer in d_cosim

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param dvdd=1.2
vdvdd dvdd 0 {dvdd}

* bench drivers, 50 ohm each
vclk clk_src 0 pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
vrst rst_n_src 0 pwl(0 0 41n 0 41.1n {dvdd})
ven en_src 0 pwl(0 0 111n 0 111.1n {dvdd} 1211n {dvdd} 1211.1n 0)
rclk clk_src clk_pad 50
rrst rst_n_src rst_n_pad 50
ren en_src en_pad 50
xclk clk clk_pad dvdd 0 sg13g2_buf_2
xrst rst_n rst_n_pad dvdd 0 sg13g2_buf_2
xen en en_pad dvdd 0 sg13g2_buf_2

* sequencer
abridge_in [clk rst_n en] [clk_d rst_n_d en_d] to_logic
abridge_rb [enable_rb hold_rb] [enable_rb_d hold_rb_d] to_logic
aseq [clk_d rst_n_d en_d enable_rb_d hold_rb_d] [enable_d boost_d hold_n_d ready_d] zapkhn_seq
* HOLD leaves the sequencer inverted, so every bridge output is low in OFF
abridge_out [enable_d boost_d hold_n_d ready_d] [enable_dac boost_dac hold_n_dac ready_dac] to_dvdd
.model zapkhn_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zapkhn_seq.vvp"] delay=100p
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* output buffers
xenable enable enable_dac dvdd 0 sg13g2_buf_2
xboost boost boost_dac dvdd 0 sg13g2_buf_2
xhold hold hold_n_dac dvdd 0 sg13g2_inv_2
xready ready ready_dac dvdd 0 sg13g2_buf_2

* readbacks in place of the shifters, one gate load each
xenable_rb enable_rb enable dvdd 0 sg13g2_buf_1
xhold_rb hold_rb hold dvdd 0 sg13g2_buf_1
xboost_load boost_load boost dvdd 0 sg13g2_buf_1
xready_load ready_load ready dvdd 0 sg13g2_buf_1

.control
tran 100p 1300n
let half = v(dvdd)[0] / 2
meas tran at_en_rise when v(en)=$&half rise=1
meas tran at_en_fall when v(en)=$&half fall=1
meas tran at_enable_rise when v(enable)=$&half rise=1
meas tran at_enable_fall when v(enable)=$&half fall=1
meas tran at_boost_fall when v(boost)=$&half fall=1
meas tran at_hold_fall when v(hold)=$&half fall=1
meas tran at_ready_rise when v(ready)=$&half rise=1
let window_end = at_en_rise + 1u
meas tran ready_max_v max v(ready) from=$&at_en_rise to=$&window_end
meas tran boost_end_v find v(boost) at=$&window_end
let enable_ns = (at_enable_rise - at_en_rise) * 1e9
let boost_release_ns = (at_boost_fall - at_en_rise) * 1e9
let hold_release_ns = (at_hold_fall - at_en_rise) * 1e9
let ready_ns = (at_ready_rise - at_en_rise) * 1e9
let off_ns = (at_enable_fall - at_en_fall) * 1e9
echo "enable_ns = $&enable_ns"
echo "boost_release_ns = $&boost_release_ns"
echo "hold_release_ns = $&hold_release_ns"
echo "ready_ns = $&ready_ns"
echo "off_ns = $&off_ns"
.endc

.end
