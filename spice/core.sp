* KHN biquad core: two ddcc, bias, R1 R2 C1 C2 and the HOLD clamps
* HP and BP are non-inverting, LP is inverting
.subckt core IN LP BP HP VMID IBIAS AVDD VSS ENH ENL BOOSTH BOOSTL HOLDH HOLDL

* summer and first integrator: HP = IN - BP + LP, C1 integrates HP/R1
xu1 IN BP LP HP HP BP AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
* second integrator: C2 integrates -BP/R2
xu2 VMID BP VMID x2 x2 LP AVDD VSS vbn vbp vbnc vbpc ENH ENL ddcc
xbias IBIAS vbn vbp vbnc vbpc AVDD VSS ENH ENL BOOSTH BOOSTL bias

* R1 = R2 = 2.5 kohm, 2 um wide
xr1 HP VMID VSS rppd w=2u l=19.07u b=0
xr2 x2 VMID VSS rppd w=2u l=19.07u b=0

* C1 3.33 pF, C2 8.23 pF drawn: totals near 3.6 and 8.4 pF with the Z-node parasitics,
* the ratio set below 1:2 against the Q rise from the follower lag
xc1 BP VSS cap_cmim w=47.1u l=47.1u
xc2 LP VSS cap_cmim w=74.1u l=74.1u

* HOLD clamps BP and LP to VMID
xm1 BP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm2 BP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u
xm3 LP HOLDH VMID VSS sg13_hv_nmos w=4u l=0.45u
xm4 LP HOLDL VMID AVDD sg13_hv_pmos w=8u l=0.45u

* wire loads
xcw1 HP VSS cparasitic c=20f
xcw2 BP VSS cparasitic c=30f
xcw3 LP VSS cparasitic c=30f
xcw4 x2 VSS cparasitic c=20f
.ends core
