zapkhn active supply current

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
tran 1n 1u
meas tran iavdd avg i(vavdd) from=0.5u to=1u
let avdd_ma = -iavdd * 1e3
print avdd_ma
.endc

.end
