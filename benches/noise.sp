zapkhn LP output noise

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65 ac 1
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn


* KLU has no noise analysis, so this deck returns to the Sparse solver
.options sparse
.control
* KLU stays off, it breaks .noise
noise v(lp,vmid) vin dec 20 1k 20meg
setplot noise2
let lp_uvrms = onoise_total * 1e6
print lp_uvrms
.endc

.end
