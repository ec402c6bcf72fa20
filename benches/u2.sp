* U2 of the core on its own: X into R2, sharing the bias of U1
xu2 vmid2 bp2 vmid2 x2 x2 z2 avdd 0 vbn vbp vbnc vbpc enh enl ddcc
vir2 x2 x2_r dc 0
xr2 x2_r vmid 0 rppd w=2u l=19.07u b=0
xcw2 x2 0 cparasitic c=20f
