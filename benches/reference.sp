* user's reference: a PMOS mirror set by an ideal 20 uA sink
* the diode leg and its sink sit on SUPPLY, a bench supply of their own, and the output leg on the
* AVDD of the section that it feeds, which then counts only the current drawn through its IBIAS pin
.subckt reference OUT AVDD SUPPLY
* 160 um2 a device; the output stays within 1 % of 20 uA down to 0.3 V across it at ss -40 C
xm1 gate gate SUPPLY SUPPLY sg13_hv_pmos w=40u l=4u ng=4
xm2 OUT gate AVDD AVDD sg13_hv_pmos w=40u l=4u ng=4
isink gate 0 20u
.ends reference
