* plus-type differential difference current conveyor, class-AB X stage
* VX = VY1 - VY2 + VY3, IZ = IX (both leaving the terminal)
* XS is the gate that senses X, joined to X at the level above
.subckt ddcc Y1 Y2 Y3 X XS Z AVDD VSS VBN VBP VBNC VBPC ENH ENL

* input pair Y1/Y2
* 68 um2 each for 0.85 mV sigma, 0.24 V overdrive stays linear over +-0.25 V
xm1 a y1 sa VSS sg13_hv_nmos w=48u l=1.4u ng=4
xm2 b y2 sa VSS sg13_hv_nmos w=48u l=1.4u ng=4
* 100 uA; short, as tail matching only moves the common mode
xm3 sa vbn VSS VSS sg13_hv_nmos w=84u l=1u ng=4

* input pair Y3/XS
xm4 a y3 sb VSS sg13_hv_nmos w=48u l=1.4u ng=4
xm5 b xs sb VSS sg13_hv_nmos w=48u l=1.4u ng=4
xm6 sb vbn VSS VSS sg13_hv_nmos w=84u l=1u ng=4

* mirror load
* 56 um2 for 0.6 mV sigma; short enough to keep the mirror pole near 200 MHz
xm7 b b AVDD AVDD sg13_hv_pmos w=56u l=1u ng=4
xm8 a b AVDD AVDD sg13_hv_pmos w=56u l=1u ng=4

* floating class-AB control
* 60 uA through the pair sets the pole at the NMOS output gate
xm9 a vbp AVDD AVDD sg13_hv_pmos w=120u l=2u ng=6
xm10 a vbnc c VSS sg13_hv_nmos w=48u l=0.6u ng=4
xm11 c vbpc a AVDD sg13_hv_pmos w=96u l=0.6u ng=8
xm12 c vbn VSS VSS sg13_hv_nmos w=100.8u l=2u ng=6

* X output
* long channels set the Z copy mismatch, 0.4 uA sigma at 40 uA
xm13 X a AVDD AVDD sg13_hv_pmos w=12u l=1u ng=2
xm14 X c VSS VSS sg13_hv_nmos w=9.6u l=2u ng=2

* Z copies, cascoded for output resistance
xm15 zp a AVDD AVDD sg13_hv_pmos w=12u l=1u ng=2
xm16 Z vbpc zp AVDD sg13_hv_pmos w=12u l=0.5u ng=2
xm17 zn c VSS VSS sg13_hv_nmos w=9.6u l=2u ng=2
xm18 Z vbnc zn VSS sg13_hv_nmos w=9.6u l=0.5u ng=2

* power-down, X goes high-impedance
xm19 a ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xm20 b ENH AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xm21 c ENL VSS VSS sg13_hv_nmos w=1u l=0.45u

* dominant pole of the X loop, 430 fF for 45 deg at ss
xcc a AVDD cap_cmim w=17u l=17u

.ends ddcc
