zapkhn power-down supply current

.include fixture.sp
.include drive_off.sp

vin in_source 0 dc 1.75
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
tran 2n 2u
meas tran iavdd avg i(vavdd) from=1u to=2u
let avdd_ua = -iavdd * 1e6
print avdd_ua
.endc

.end
