* U1 of the core on its own: X into R1 and the Y1 gate that HP drives, its own bias
vlogic_on enh 0 {vdd}
vlogic_off enl 0 0
xu1 in bp lp hp hp z avdd 0 vbn vbp vbnc vbpc enh enl ddcc
xbias ibias vbn vbp vbnc vbpc avdd 0 enh enl 0 enh bias
vir hp hp_r dc 0
xr1 hp_r vmid 0 rppd w=2u l=19.07u b=0
xcw1 hp 0 cparasitic c=20f
