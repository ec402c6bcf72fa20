* KHN biquad core: two ddcc, bias, R1 R2 C1 C2 and the HOLD clamps
* HP and BP are non-inverting, LP is inverting
.subckt core IN LP BP HP VMID IBIAS AVDD VSS ENH ENL BOOSTH BOOSTL HOLDH HOLDL

* summer and first integrator: HP = IN - BP + LP, C1 integrates HP/R1
xu1 IN BP LP HP HP BP AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
* second integrator: C2 integrates -BP/R2
xu2 VMID BP VMID x2 x2 LP AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
xbias IBIAS vbn vbp vbnc vbpc AVDD VSS ENH ENL BOOSTH BOOSTL bias

* R1 = R2 = 2.5 kohm, each four 2 um units in series, interleaved in the layout
xr1a HP r1n1 VSS rppd w=2u l=4.565u b=0
xr1b r1n1 r1n2 VSS rppd w=2u l=4.565u b=0
xr1c r1n2 r1n3 VSS rppd w=2u l=4.565u b=0
xr1d r1n3 VMID VSS rppd w=2u l=4.565u b=0
xr2a x2 r2n1 VSS rppd w=2u l=4.565u b=0
xr2b r2n1 r2n2 VSS rppd w=2u l=4.565u b=0
xr2c r2n2 r2n3 VSS rppd w=2u l=4.565u b=0
xr2d r2n3 VMID VSS rppd w=2u l=4.565u b=0

* C1 3.95 pF and C2 7.95 pF drawn, near 1:2 since the follower lag is small
* the series rppd (300 ohm each) give each integrator a phase lead of omega r C against the
* lag that is left at typical
xrc1 BP c1t VSS rppd w=2u l=2.04u b=0
xc1 c1t VSS cap_cmim w=51.3u l=51.3u
xrc2 LP c2t VSS rppd w=2u l=2.04u b=0
xc2 c2t VSS cap_cmim w=72.8u l=72.8u

* HOLD clamps BP and LP to VMID
xm1 BP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm2 BP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u
xm3 LP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm4 LP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u

.ends core
