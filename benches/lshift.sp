lshift level shifter bench

.param vdd=3.3
.param dvdd=1.2

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include sg13g2_stdcell.spice
.include ../spice/lshift.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrive dvdd_drive 0 {dvdd}
vload avdd_load 0 {vdd}

* input driver
vsource source 0 pulse(0 {dvdd} 50n 100p 100p 200n 400n)
xrsource source buffer_in 0 rsil w=1u l=7u
xdriver in buffer_in dvdd_drive 0 sg13g2_buf_2

xdut in out outb dvdd avdd 0 lshift

* output loads
* 14.1 um square is 0.3 pF at cap_typ
xcout out 0 cap_cmim w=14.1u l=14.1u
xcoutb outb 0 cap_cmim w=14.1u l=14.1u
xmnout load_out out 0 0 sg13_hv_nmos w=1u l=0.45u
xmpout load_out out avdd_load avdd_load sg13_hv_pmos w=2u l=0.4u
xmnoutb load_outb outb 0 0 sg13_hv_nmos w=1u l=0.45u
xmpoutb load_outb outb avdd_load avdd_load sg13_hv_pmos w=2u l=0.4u

* contention fixture
* Two more instances have their latch nodes held by sources named after the flattened
* internal nodes, so each pull-down is read while it fights a fully-on pull-up.
vfight_avdd fight_avdd 0 {vdd}
vfight_dvdd fight_dvdd 0 {dvdd}
vfight_high fight_high 0 {dvdd}
xfight_rise fight_high fight_out_rise fight_outb_rise fight_dvdd fight_avdd 0 lshift
vhold_rise_a xfight_rise.outb_latch 0 {vdd/2}
vhold_rise_b xfight_rise.out_latch 0 0
xfight_fall 0 fight_out_fall fight_outb_fall fight_dvdd fight_avdd 0 lshift
vhold_fall_a xfight_fall.out_latch 0 {vdd/2}
vhold_fall_b xfight_fall.outb_latch 0 0

.control
* pulldown_ratio: hv pull-down ids at vgs = dvdd, vds = vdd/2 over cross-coupled pull-up ids at vsg = vdd, vsd = vdd/2, worse side
op
let ratio_rise = abs(@n.xfight_rise.xmn1.nsg13_hv_nmos[ids] / @n.xfight_rise.xmp1.nsg13_hv_pmos[ids])
let ratio_fall = abs(@n.xfight_fall.xmn2.nsg13_hv_nmos[ids] / @n.xfight_fall.xmp2.nsg13_hv_pmos[ids])
let pulldown_ratio = min(ratio_rise, ratio_fall)
let rise_pulldown_ua = abs(@n.xfight_rise.xmn1.nsg13_hv_nmos[ids]) * 1e6
let rise_pullup_ua = abs(@n.xfight_rise.xmp1.nsg13_hv_pmos[ids]) * 1e6

tran 20p 440n

* delays
* tplh_ns is the slower rising output edge, tphl_ns the slower falling one
let half_in = v(dvdd)[0] / 2
let half_out = v(avdd)[0] / 2
meas tran out_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran outb_fall trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran out_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran outb_rise trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
let tplh_ns = max(out_rise, outb_rise) * 1e9
let tphl_ns = max(out_fall, outb_fall) * 1e9

* static supply current
meas tran iavdd_high avg i(vavdd) from=200n to=245n
meas tran iavdd_low avg i(vavdd) from=390n to=435n
meas tran idvdd_high avg i(vdvdd) from=200n to=245n
meas tran idvdd_low avg i(vdvdd) from=390n to=435n
let iavdd_static_na = max(abs(iavdd_high), abs(iavdd_low)) * 1e9
let idvdd_static_na = max(abs(idvdd_high), abs(idvdd_low)) * 1e9

echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "iavdd_static_na = $&iavdd_static_na"
echo "idvdd_static_na = $&idvdd_static_na"
echo "pulldown_ratio = $&op1.pulldown_ratio"
echo "rise_pulldown_ua = $&op1.rise_pulldown_ua"
echo "rise_pullup_ua = $&op1.rise_pullup_ua"
.endc

.end
