* bias for two ddcc: cascode mirror from IBIAS, class-AB references, wake boost
.subckt bias IBIAS VBN VBP VBNC VBPC AVDD VSS ENH ENL BOOSTH BOOSTL

* reference stack, IBIAS 20 uA
xm1 VBN VBN VSS VSS sg13_hv_nmos w=16.8u l=2u ng=2
xm2 IBIAS IBIAS VBN VSS sg13_hv_nmos w=16.8u l=2u ng=2

* VBP, 10 uA through a cascoded copy
xm3 n3 VBN VSS VSS sg13_hv_nmos w=8.4u l=2u
xm4 VBP IBIAS n3 VSS sg13_hv_nmos w=8.4u l=2u
xm5 VBP VBP AVDD AVDD sg13_hv_pmos w=10u l=2u

* VBNC, replicas of the NMOS output device and of its floating control device
* each at a quarter of the ddcc current, so at the same density
xm6 VBNC VBP AVDD AVDD sg13_hv_pmos w=10u l=2u
xm7 VBNC VBNC n7 VSS sg13_hv_nmos w=8u l=0.6u
xm8 n7 n7 VSS VSS sg13_hv_nmos w=2.4u l=2u

* VBPC, the same for the PMOS side
xm9 n9 VBN VSS VSS sg13_hv_nmos w=8.4u l=2u
xm10 VBPC IBIAS n9 VSS sg13_hv_nmos w=8.4u l=2u
xm11 n11 n11 AVDD AVDD sg13_hv_pmos w=3u l=1u
xm12 VBPC VBPC n11 AVDD sg13_hv_pmos w=16u l=0.6u

* wake boost on VBN and VBP
* a diode eight times wider joins each line while about eight times the current flows,
* so the line charges fast towards its own level; each boost path is in series with an
* ENABLE device so it never feeds a closed power-down switch
xm13 n13 ENL AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xm14 n14 BOOSTL n13 AVDD sg13_hv_pmos w=8u l=0.45u
xr1 n14 VBN VSS rppd w=1u l=56u b=0
xm15 n15 VBN VSS VSS sg13_hv_nmos w=134.4u l=2u ng=8
xm16 VBN BOOSTH n15 VSS sg13_hv_nmos w=8u l=0.45u
xm17 n17 ENH VSS VSS sg13_hv_nmos w=4u l=0.45u
xm18 n18 BOOSTH n17 VSS sg13_hv_nmos w=4u l=0.45u
xr2 VBP n18 VSS rppd w=1u l=104u b=0
xm19 n19 VBP AVDD AVDD sg13_hv_pmos w=80u l=2u ng=4
xm20 VBP BOOSTL n19 AVDD sg13_hv_pmos w=8u l=0.45u

* power-down, IBIAS shunted and every line to its off rail
xm21 IBIAS ENL VSS VSS sg13_hv_nmos w=2u l=0.45u
xm22 VBN ENL VSS VSS sg13_hv_nmos w=2u l=0.45u
xm23 VBNC ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm24 n7 ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm25 VBP ENH AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xm26 VBPC ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xm27 n11 ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u

.ends bias
