zapkhn LP output offset, one mismatch sample

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
* straight to the transient operating point in 5 ns steps: stepping failed for one draw, and
* 10 or 20 ns steps for others
optran 0 0 0 5n 5u 0
tran 1n 500n
let lp = v(lp) - v(vmid)
set wr_singlescale
set wr_vecnames
wrdata mc.txt lp
.endc

.end
