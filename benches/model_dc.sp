zapkhn ddcc DC transfer for the model: Y1 alone, then Y1 with Y3 in antiphase as IN and LP move in the filter

.include reference.sp

vavdd avdd 0 {vdd}
vmid_source vmid_source 0 1.65
rvmid vmid_source vmid 10

* each section's reference, its diode leg on a bench supply of its own
vreference reference 0 {vdd}
xreference ibias avdd reference reference

* U1 with R1, the HP load gate and its own bias, as in the model's ddcc bench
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

* Y3 follows Y1 about 1.65 V with the gain of ey3, Y2 and Z held at mid-rail
vy1 in 0 dc 1.65
vmid_y mid_y 0 1.65
ey3 lp mid_y in mid_y 0
vy2 bp 0 dc 1.65
vz z 0 dc 1.65

.control
set wr_singlescale
set wr_vecnames
dc vy1 1.3 2.0 5m
let x = v(hp) - 1.65
wrdata model_dc_y1.txt x
alter @ey3[gain] = -1
dc vy1 1.3 2.0 5m
let x = v(hp) - 1.65
wrdata model_antiphase.txt x
.endc

.end
