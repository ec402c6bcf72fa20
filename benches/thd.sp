zapkhn distortion at 1 MHz and 400 mVpp

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65 sin(1.65 0.2 1meg)
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
tran 1n 3u 1u
let lp = v(lp) - v(vmid)
let bp = v(bp) - v(vmid)
let hp = v(hp) - v(vmid)
* 1 ns steps put a whole number of samples in each period
linearize lp bp hp
set wr_singlescale
set wr_vecnames
wrdata thd.txt lp bp hp
.endc

.end
