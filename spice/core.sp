* KHN biquad core: two ddcc, bias, R1 R2 C1 C2 and the HOLD clamps
* HP and BP are non-inverting, LP is inverting
.subckt core IN LP BP HP VMID IBIAS AVDD VSS ENH ENL BOOSTH BOOSTL HOLDH HOLDL

* summer and first integrator: HP = IN - BP + LP, C1 integrates HP/R1, both ddcc sense
* the integrator nodes bpz and lpz ahead of the series leads
xu1 IN bpz lpz HP HP bpz AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
* second integrator: C2 integrates -BP/R2
xu2 VMID bpz VMID x2 x2 lpz AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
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

* C1 3.7 pF and C2 7.4 pF drawn, 1:2 from one unit array
* the series rppd (350 and 300 ohm) give each integrator a phase lead of omega r C against
* the follower lag that is left at typical; BP and LP are taken at the capacitor plates, so
* the zeros of the leads stay in the loop and out of the outputs
xrc1 bpz BP VSS rppd w=2u l=2.43u b=0
xc1 BP VSS cap_cmim w=49.3u l=49.3u
xrc2 lpz LP VSS rppd w=2u l=2.04u b=0
xc2 LP VSS cap_cmim w=69.72u l=69.72u

* HOLD clamps BP and LP to VMID
xm1 BP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm2 BP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u
xm3 LP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm4 LP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u

.ends core
