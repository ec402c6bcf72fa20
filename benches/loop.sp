zapkhn X-follower loop gains, both loops opened inside the filter

.include ddcc_fixture.sp

* each ddcc of the core with the load of its X node: R to VMID, its own sensing gate,
* wiring and, for U1, the Y1 gate that HP drives; the Y inputs and Z sit at fixed levels,
* which opens the integrator loops of the filter
vy_in in 0 1.65
vy_bp bp 0 1.65
vy_lp lp 0 1.65
vz1 z1 0 1.65
vz2 z2 0 1.65
vlogic_on enh 0 {vdd}
vlogic_off enl 0 0
xu1 in bp lp hp hp_sense z1 avdd 0 vbn vbp vbnc vbpc enh enl ddcc
xu2 vmid bp vmid x2 x2_sense z2 avdd 0 vbn vbp vbnc vbpc enh enl ddcc
xbias ibias vbn vbp vbnc vbpc avdd 0 enh enl 0 enh bias
xr1 hp vmid 0 rppd w=2u l=19.07u b=0
xr2 x2 vmid 0 rppd w=2u l=19.07u b=0
xcw1 hp 0 cparasitic c=20f
xcw4 x2 0 cparasitic c=20f

* Middlebrook probes, voltage and current injection
vinj1 hp_sense hp dc 0 ac 0
iinj1 0 hp_sense dc 0 ac 0
vinj2 x2_sense x2 dc 0 ac 0
iinj2 0 x2_sense dc 0 ac 0

.control
op
alter @vinj1[acmag] = 1
ac dec 50 100k 1g
let tv1 = -v(hp) / v(hp_sense)
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 50 100k 1g
let ti1 = i(vinj1) / (1 - i(vinj1))
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 50 100k 1g
let tv2 = -v(x2) / v(x2_sense)
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 50 100k 1g
let ti2 = i(vinj2) / (1 - i(vinj2))
let t1 = (ac1.tv1 * ac2.ti1 - 1) / (ac1.tv1 + ac2.ti1 + 2)
let t2 = (ac3.tv2 * ti2 - 1) / (ac3.tv2 + ti2 + 2)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t1 t2
.endc

.end
