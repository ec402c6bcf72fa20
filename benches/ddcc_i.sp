zapkhn ddcc current transfer, X to Z, with the filter load of U1

.include fixture.sp

* Y inputs at mid-rail, Z into the level of BP
vy1 in 0 dc 1.65 ac 0
vy2 bp 0 dc 1.65
vy3 lp 0 dc 1.65
vz z 0 dc 1.65 ac 0
.include u1.sp

.control
op
alter @vy1[acmag] = 1
ac dec 50 100k 1g
* both currents taken as leaving their terminal
let alpha = i(vz) / i(vir)
let r1 = v(hp) / i(vir)
let cx = imag(alpha) / (2 * pi * frequency * real(r1))
meas ac alpha_dc find vm(alpha) at=100k
meas ac alpha_deg_f0 find vp(alpha) at=11.25meg
meas ac cx_f0 find cx at=5meg
let alpha_deg = alpha_deg_f0 * 180 / pi
let cx_ff = cx_f0 * 1e15
print alpha_dc alpha_deg cx_ff
alter @vy1[acmag] = 0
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
