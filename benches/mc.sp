zapkhn LP output offset, one mismatch sample

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
tran 1n 500n
let lp = v(lp) - v(vmid)
set wr_singlescale
set wr_vecnames
wrdata mc.txt lp
.endc

.end
