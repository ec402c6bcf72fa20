zapkhn ddcc terms for the model: beta, alpha, input and output admittances

.include reference.sp

vavdd avdd 0 {vdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* U1 with R1, the HP load gate and its own bias
vlogic_on enh 0 {vdd}
vlogic_off enl 0 0
xu1 in bp lp hp hp z avdd 0 vbn vbp vbnc vbpc enh enl ddcc
xbias ibias vbn vbp vbnc vbpc avdd 0 enh enl 0 enh bias
vir hp hp_r dc 0
xr1 hp_r vmid 0 rppd w=2u l=19.07u b=0
xcw1 hp 0 cparasitic c=20f

* HP drives the IN pin of a second section
vavdd_load avdd_load 0 {vdd}
xreference_load ibias_load avdd_load reference reference
xload hp lp_load bp_load hp_load vmid ibias_load avdd_load 0 avdd_load 0 0 avdd_load 0 avdd_load core

* Y inputs and Z held at mid-rail
vy1 in 0 dc 1.65 ac 0
vy2 bp 0 dc 1.65 ac 0
vy3 lp 0 dc 1.65 ac 0
vz z 0 dc 1.65 ac 0
ix 0 hp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* each Y input in turn, both currents taken as leaving their terminal
alter @vy1[acmag] = 1
ac dec 40 100k 1g
let beta = v(hp)
let alpha = i(vz) / i(vir)
let iy = -i(vy1)
let r1 = v(hp) / i(vir)
wrdata model_y1.txt beta alpha iy r1
alter @vy1[acmag] = 0
alter @vy2[acmag] = 1
ac dec 40 100k 1g
let beta = v(hp)
let iy = -i(vy2)
wrdata model_y2.txt beta iy
alter @vy2[acmag] = 0
alter @vy3[acmag] = 1
ac dec 40 100k 1g
let beta = v(hp)
let iy = -i(vy3)
wrdata model_y3.txt beta iy
alter @vy3[acmag] = 0

* X and Z driven by current and voltage
alter @ix[acmag] = 1
ac dec 40 100k 1g
let zx = v(hp) / (1 - i(vir))
wrdata model_x.txt zx
alter @ix[acmag] = 0
alter @vz[acmag] = 1
ac dec 40 100k 1g
let yz = -i(vz)
wrdata model_z.txt yz
.endc

.end
