* rukeep: the cells' CDL netlists exported from their xschem schematics (rukeep.netlist),
* concatenated by rukeep.verilog for block-level LVS; do not edit.

.subckt rk_a21oi_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MNA2 s A2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNA1 Y A1 s VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB1 Y B1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA2 m A2 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPA1 m A1 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB1 Y B1 m VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_and2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNB s B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNA n A s VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA n A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB n B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MNX X n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPX X n VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_and2_2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNB s B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNA n A s VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA n A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB n B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MNX X n VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MPX X n VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
.ends

.subckt rk_bout BL Y VDD VSS
*.PININFO BL:I Y:O VDD:B VSS:B
MNB Y BL VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPB Y BL VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 m=1
.ends

.subckt rk_buf_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN1 Y n1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP1 Y n1 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN1 Y n1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MP1 Y n1 VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
.ends

.subckt rk_buf_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN1 Y n1 VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
MP1 Y n1 VDD VDD sg13_hv_pmos w=3.6u l=0.45u ng=4 m=1
.ends

.subckt rk_buf_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
MN1 Y n1 VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=8 m=1
MP1 Y n1 VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=8 m=1
.ends

.subckt rk_cam D WE SL SLB ML VG VDD VSS
*.PININFO D:I WE:I SL:I SLB:I ML:B VG:B VDD:B VSS:B
MNWE WB WE VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPWE WB WE VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNI1 na D VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNI2 X WE na VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPI1 pb D VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MPI2 X WB pb VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNF1 X WB nc VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNF2 nc Q VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPF1 X WE pd VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MPF2 pd Q VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNO Q X VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPO Q X VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNS1 ML SL m1 VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNS2 m1 X VG VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNS3 ML SLB m2 VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNS4 m2 Q VG VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ends

.subckt rk_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends

.subckt rk_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ends

.subckt rk_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ends

.subckt rk_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ends

.subckt rk_foot REQ VG VDD VSS
*.PININFO REQ:I VG:B VDD:B VSS:B
MNF VG REQ VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 m=1
.ends

.subckt rk_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
.ends

.subckt rk_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=3.6u l=0.45u ng=4 m=1
.ends

.subckt rk_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=8 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=7.2u l=0.45u ng=8 m=1
.ends

.subckt rk_keep Y BL VDD VSS
*.PININFO Y:I BL:B VDD:B VSS:B
MPK1 k Y VDD VDD sg13_hv_pmos w=0.4u l=0.9u ng=1 m=1
MPK2 BL Y k VDD sg13_hv_pmos w=0.4u l=0.9u ng=1 m=1
.ends

.subckt rk_lbit D WE Q VDD VSS
*.PININFO D:I WE:I Q:O VDD:B VSS:B
MNWE WB WE VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPWE WB WE VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNI1 na D VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNI2 X WE na VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPI1 pb D VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MPI2 X WB pb VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNF1 X WB nc VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNF2 nc Q VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPF1 X WE pd VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MPF2 pd Q VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MNO Q X VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPO Q X VDD VDD sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
.ends

.subckt rk_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA s A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB Y B s VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA Y A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB Y B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_nand2_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA0 s0 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB0 Y B s0 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNA1 s1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB1 Y B s1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
MPB Y B VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=2 m=1
.ends

.subckt rk_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNA s1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB s2 B s1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNC Y C s2 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA Y A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB Y B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPC Y C VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA s A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB Y B s VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_nor2_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MNB Y B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2 m=1
MPA0 s0 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB0 Y B s0 VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPA1 s1 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB1 Y B s1 VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_nor3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MNA Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNC Y C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA s1 A VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB s2 B s1 VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPC Y C s2 VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_o21ai_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MNA2 m A2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNA1 m A1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB1 Y B1 m VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA2 s A2 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPA1 Y A1 s VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB1 Y B1 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_or2_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MNA n A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MNB n B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPA n A s VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MPB s B VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MNX X n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPX X n VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_prech REQ BL VDD VSS
*.PININFO REQ:I BL:B VDD:B VSS:B
MPP BL REQ VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1 m=1
.ends

.subckt rk_rdport RWL Q RBL VG VDD VSS
*.PININFO RWL:I Q:I RBL:B VG:B VDD:B VSS:B
MNR RBL RWL m VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MNQ m Q VG VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ends

.subckt rk_rom0 WL BL VG VDD VSS
*.PININFO WL:I BL:B VG:B VDD:B VSS:B
MNW VG WL VG VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ends

.subckt rk_rom1 WL BL VG VDD VSS
*.PININFO WL:I BL:B VG:B VDD:B VSS:B
MNW BL WL VG VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
.ends

.subckt rk_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends

.subckt rk_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 n n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MP0 HI n VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 n n VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN0 LO n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends
