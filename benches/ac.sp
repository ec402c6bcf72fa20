zapkhn ac response of LP, BP and HP

.include fixture.sp
.include drive_on.sp

* input through 1 kohm
vin in_source 0 dc 1.65 ac 1
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
op

* IBIAS pin and the compliance left to the reference's output leg, at every corner
let ibias_v = v(ibias)
let ibias_headroom_v = v(avdd) - v(ibias)
print ibias_v ibias_headroom_v

ac dec 50 1k 200meg
let lp = v(lp) / v(in)
let bp = v(bp) / v(in)
let hp = v(hp) / v(in)
set wr_singlescale
set wr_vecnames
wrdata ac.txt lp bp hp
.endc

.end
