* bias for two ddcc: cascode mirror from IBIAS, class-AB references, wake boost
* every source is degenerated like the ddcc device that it copies, so each copy runs at the
* density of its diode
.subckt bias IBIAS VBN VBP VBNC VBPC AVDD VSS ENH ENL BOOSTH BOOSTL

* reference stack, IBIAS 20 uA, 0.15 V of rppd
xm1 vbr vbr n1 VSS sg13_hv_nmos w=16u l=2u ng=2
xr1 n1 VSS VSS rppd w=2u l=57.98u b=0
xm2 vbc vbc vbr VSS sg13_hv_nmos w=16.8u l=2u ng=2

* IBIAS opened in power-down, so a user's reference from AVDD stops
* 8/0.45 um: 22 to 39 mV at 20 uA over the corners, 0.1 nA in OFF at ff 85 C
xm37 IBIAS ENL vbc AVDD sg13_hv_pmos w=8u l=0.45u

* VBP, 20 uA through a cascoded copy into a diode at the density of the class-AB source
xm3 n3 vbr n3r VSS sg13_hv_nmos w=16u l=2u ng=2
xr3 n3r VSS VSS rppd w=2u l=57.98u b=0
xm4 VBP vbc n3 VSS sg13_hv_nmos w=8.4u l=2u
xm5 VBP VBP p5 AVDD sg13_hv_pmos w=5.8u l=2u
xr5 AVDD p5 VSS rppd w=1u l=56.22u b=0

* VBN, the tail line, on a diode of its own at 100 uA
* the eight tails put about 4 pF on it, and this diode keeps its time constant near 12 ns
xm6 vbnd VBP p6 AVDD sg13_hv_pmos w=14.5u l=1u ng=3
xr6 AVDD p6 VSS rppd w=2u l=22.26u b=0
xm7 VBN VBN n7 VSS sg13_hv_nmos w=80u l=2u ng=8
xr7 n7 VSS VSS rppd w=4u l=22.84u b=0
xm8 VBN ENH vbnd VSS sg13_hv_nmos w=8u l=0.45u

* VBNC, replicas of the NMOS output device and of its floating control device at 20 uA
xm9 VBNC VBP p9 AVDD sg13_hv_pmos w=5.8u l=2u
xr9 AVDD p9 VSS rppd w=1u l=56.22u b=0
xm10 VBNC VBNC n10 VSS sg13_hv_nmos w=5.6u l=0.7u
xm11 n10 n10 n11 VSS sg13_hv_nmos w=8.9u l=1.1u
xr11 n11 VSS VSS rppd w=1u l=68.6u b=0

* VBPC, the same for the PMOS side, the floating replica in its own well like xm11 of ddcc
xm12 n12 vbr n12r VSS sg13_hv_nmos w=16u l=2u ng=2
xr12 n12r VSS VSS rppd w=2u l=57.98u b=0
xm13 VBPC vbc n12 VSS sg13_hv_nmos w=8.4u l=2u
xm14 n14 n14 p14 AVDD sg13_hv_pmos w=5u l=0.47u
xr14 AVDD p14 VSS rppd w=1u l=68.6u b=0
xm15 VBPC VBPC n14 n14 sg13_hv_pmos w=25.6u l=0.7u ng=2

* wake boost on VBP and VBN
* each line gets a second diode at four times its current, at the density of its own diode,
* and about that current, so the line charges fast and lands near its final level; every
* switch sits at the far end of its rppd, away from the line, so that its charge does not
* kick the line when BOOST ends, and each boost current is in series with an ENABLE device
* so it never feeds a closed power-down switch
xr16 VBP n16 VSS rppd w=1u l=60u b=0
xm17 n17 ENH n16 VSS sg13_hv_nmos w=4u l=0.45u
xm18 VSS BOOSTH n17 VSS sg13_hv_nmos w=4u l=0.45u
xm19 VBP VBP n19r AVDD sg13_hv_pmos w=23.2u l=2u ng=4
xr19 n19s n19r VSS rppd w=2u l=26.7u b=0
xm20 n19s BOOSTL AVDD AVDD sg13_hv_pmos w=16u l=0.45u ng=2
xm21 VBN VBP n21r AVDD sg13_hv_pmos w=11.6u l=1u ng=2
xr21 n22 n21r VSS rppd w=2u l=26.7u b=0
xm22 n23 ENL AVDD AVDD sg13_hv_pmos w=16u l=0.45u ng=2
xm23 n22 BOOSTL n23 AVDD sg13_hv_pmos w=16u l=0.45u ng=2
xm24 VBN VBN n24r VSS sg13_hv_nmos w=64u l=2u ng=8
xr24 n24r n24s VSS rppd w=4u l=27.5u b=0
xm25 n24s BOOSTH VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2

* keepers: with BOOST off, each boost diode and copy has its source tied to its gate line,
* so it is off with no floating node
xm34 n24s BOOSTL VBN VSS sg13_hv_nmos w=1u l=0.45u
xm35 n19s BOOSTH VBP AVDD sg13_hv_pmos w=1u l=0.45u
xm36 n22 BOOSTH VBP AVDD sg13_hv_pmos w=1u l=0.45u

* power-down, the reference diode and every line to its off rail
xm26 vbc ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm27 vbr ENL VSS VSS sg13_hv_nmos w=2u l=0.45u
xm28 VBN ENL VSS VSS sg13_hv_nmos w=2u l=0.45u
xm29 VBNC ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm30 n10 ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm31 VBP ENH AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xm32 VBPC ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xm33 n14 ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u

* power-down, the nodes between two devices that are both off tied to VSS, so that OFF has one
* operating point; held by leakage alone they stopped gmin and source stepping of the wake bench
xm38 n3 ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm39 n12 ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm40 vbnd ENL VSS VSS sg13_hv_nmos w=1u l=0.45u
xm41 n17 ENL VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends bias
