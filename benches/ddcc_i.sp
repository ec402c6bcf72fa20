zapkhn ddcc current transfer and integrator phase, U1 and U2 with their filter loads

.include ddcc_fixture.sp

* Y inputs at mid-rail, Z into the level of BP and LP
vy1 in 0 dc 1.65 ac 0
vy2 bp 0 dc 1.65
vy3 lp 0 dc 1.65
vz z 0 dc 1.65 ac 0
.include u1.sp
vy1_u2 vmid2 0 dc 1.65
vy2_u2 bp2 0 dc 1.65 ac 0
vz2 z2 0 dc 1.65
.include u2.sp

* the typical f0 scaled by the corner's rppd sheet resistance and cap_cmim area capacitance
.csparam f0c = {11.25e6 * 260 / rsh_rppd * 1.5e-15 / cap_carea}

.control
op
let f0_mhz = f0c / 1e6
print f0_mhz

* U1 from Y1: both currents taken as leaving their terminal
alter @vy1[acmag] = 1
ac dec 50 100k 1g
let alpha = i(vz) / i(vir)
let r1 = v(hp) / i(vir)
let cx = imag(alpha) / (2 * pi * frequency * real(r1))
let integrator = v(hp) * alpha
meas ac alpha_dc find vm(alpha) at=100k
meas ac alpha_rad find vp(alpha) at=f0c
meas ac integrator1_rad find vp(integrator) at=f0c
meas ac cx_f0 find cx at=5meg
let alpha_deg = alpha_rad * 180 / pi
let integrator1_deg = integrator1_rad * 180 / pi
let cx_ff = cx_f0 * 1e15
print alpha_dc alpha_deg integrator1_deg cx_ff
alter @vy1[acmag] = 0

* U2 from Y2, the inverting input that closes the second integrator
alter @vy2_u2[acmag] = 1
ac dec 50 100k 1g
let alpha2 = i(vz2) / i(vir2)
let integrator = -v(x2) * alpha2
meas ac alpha2_rad find vp(alpha2) at=f0c
meas ac integrator2_rad find vp(integrator) at=f0c
let alpha2_deg = alpha2_rad * 180 / pi
let integrator2_deg = integrator2_rad * 180 / pi
print alpha2_deg integrator2_deg
alter @vy2_u2[acmag] = 0

* Z output admittance of U1
alter @vz[acmag] = 1
ac dec 50 100k 1g
let yz = -i(vz)
let cz = imag(yz) / (2 * pi * frequency)
meas ac gz_dc find vr(yz) at=100k
meas ac cz_f0 find cz at=11.25meg
let rz_kohm = 1e-3 / gz_dc
let cz_ff = cz_f0 * 1e15
print rz_kohm cz_ff
.endc

.end
