* Test case (written for rukeep's functional-check tests): D latch,
* transparent while E is high.  x = !D through a clocked inverter while E,
* Q = !x, and a clocked feedback inverter x = !Q while !E.  hv devices.
.subckt rk_case_dlatch D E Q VDD VSS
*.PININFO D:I E:I Q:O VDD:B VSS:B
XN0 en E VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XP0 en E VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
XP1 na D VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
XP2 x en na VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
XN1 x E nb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN2 nb D VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN3 Q x VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XP3 Q x VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
XP4 nc Q VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XP5 x E nc VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XN4 x en nd VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN5 nd Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
