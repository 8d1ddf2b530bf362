* Test case (written for rukeep's functional-check tests): Y = A & !B, an
* asymmetric function (inverter on A, then NOR of !A and B), hv devices.
.subckt rk_case_anb A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XN0 an A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XP0 an A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
XN1 Y an VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN2 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XP1 m an VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1 m=1
XP2 Y B m VDD sg13_hv_pmos w=1.8u l=0.45u ng=1 m=1
.ends
