* cell netlist with known wiring, for the model bench's wiring count
.subckt ddcc Y1 Y2 Y3 X XS Z AVDD VSS VBN VBP VBNC VBPC ENH ENL
C0 Y2 AVDD 1e-15
C1 Z VSS 0.5e-15
C2 X XS 3e-15
C3 Y3 a 0.2e-15
C4 Y1 VSS 0.1e-15
.ends ddcc
.subckt core IN LP BP HP VMID IBIAS AVDD VSS ENH ENL BOOSTH BOOSTL HOLDH HOLDL
Cw1 AVDD BP 10e-15
Cw2 BP LP 4e-15
Cw3 BP xu1_b 2e-15
Cw4 LP VSS 6e-15
Cw5 HP VSS 8e-15
Cw6 x2 VSS 5e-15
Cw7 HP BP 1e-15
Cw8 bpz VSS 10e-15
Cw9 lpz VSS 6e-15
Cw10 bpz lpz 2e-15
.ends core
