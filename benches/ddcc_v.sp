zapkhn ddcc voltage transfer, Y1 Y2 and Y3 to X, with the filter load of U1

.include ddcc_fixture.sp

* Y inputs at mid-rail, Z into the level of BP
vy1 in 0 dc 1.65 ac 0
vy2 bp 0 dc 1.65 ac 0
vy3 lp 0 dc 1.65 ac 0
vz z 0 1.65
.include u1.sp
ix 0 hp dc 0 ac 0

* the typical f0 scaled by the corner's rppd sheet resistance and cap_cmim area capacitance
.csparam f0c = {11.25e6 * 260 / rsh_rppd * 1.5e-15 / cap_carea}

.control
op
alter @vy1[acmag] = 1
ac dec 50 100k 1g
let beta1 = v(hp) / v(in)
let cy = imag(-i(vy1)) / (2 * pi * frequency)
meas ac beta1_dc find vm(beta1) at=100k
meas ac beta1_deg_f0 find vp(beta1) at=f0c
meas ac cy_f0 find cy at=f0c
let b3 = beta1_dc / sqrt(2)
meas ac beta_f3db when vm(beta1)=b3
let beta_deg_f0 = beta1_deg_f0 * 180 / pi
let beta_f3db_mhz = beta_f3db / 1e6
let cy_ff = cy_f0 * 1e15
print beta1_dc beta_deg_f0 beta_f3db_mhz cy_ff
alter @vy1[acmag] = 0
alter @vy2[acmag] = 1
ac dec 50 100k 1g
meas ac beta2_dc find vm(hp) at=100k
print beta2_dc
alter @vy2[acmag] = 0
alter @vy3[acmag] = 1
ac dec 50 100k 1g
meas ac beta3_dc find vm(hp) at=100k
print beta3_dc
alter @vy3[acmag] = 0
alter @ix[acmag] = 1
ac dec 50 100k 1g
let rx = v(hp) / (1 - i(vir))
meas ac rx_dc find vr(rx) at=100k
let rx_ohm = rx_dc
print rx_ohm
.endc

.end
