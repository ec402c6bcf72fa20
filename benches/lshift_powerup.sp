lshift power-up bench

.param vdd=3.3
.param dvdd=1.2
.param ramp=1u

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include sg13g2_stdcell.spice
.include ../spice/lshift.sp

* supplies
* DVDD stays at 0 V until AVDD has ramped and settled, then rises with IN still low.
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {ramp + 2u} 0 {ramp + 2.1u} {dvdd})

* input driver
vsource source 0 0
xrsource source buffer_in 0 rsil w=1u l=7u
xdriver in buffer_in dvdd 0 sg13g2_buf_2

xdut in out outb dvdd avdd 0 lshift

* output loads
* 14.1 um square is 0.3 pF at cap_typ
xcout out 0 cap_cmim w=14.1u l=14.1u
xcoutb outb 0 cap_cmim w=14.1u l=14.1u
xmnout load_out out 0 0 sg13_hv_nmos w=1u l=0.45u
xmpout load_out out avdd avdd sg13_hv_pmos w=2u l=0.4u
xmnoutb load_outb outb 0 0 sg13_hv_nmos w=1u l=0.45u
xmpoutb load_outb outb avdd avdd sg13_hv_pmos w=2u l=0.4u

.csparam settled={ramp + 1.9u}
.csparam powered={ramp + 2.9u}
.csparam stop={ramp + 3u}

.control
tran 1n $&stop

* DVDD absent
meas tran out_v find v(out) at=$&settled
meas tran outb_v find v(outb) at=$&settled

* DVDD present, IN low
meas tran out_on_v find v(out) at=$&powered
meas tran outb_on_v find v(outb) at=$&powered

echo "out_v = $&out_v"
echo "outb_v = $&outb_v"
echo "out_on_v = $&out_on_v"
echo "outb_on_v = $&outb_on_v"
.endc

.end
