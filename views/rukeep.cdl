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

.subckt rk_add2_cfar a0 b0 a1 b1 ci_t ci_f Req s0 s1 co_t co_f VDD VSS
*.PININFO a0:I b0:I a1:I b1:I ci_t:I ci_f:I Req:I s0:O s1:O co_t:O co_f:O VDD:B VSS:B
MNC0 na0 a0 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC0 na0 a0 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC1 nb0 b0 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC1 nb0 b0 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC2 na1 a1 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC2 na1 a1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC3 nb1 b1 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC3 nb1 b1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MN_s0_0 x_s0 b0 m_s0_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_1 m_s0_2 a0 m_s0_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_2 x_s0 nb0 m_s0_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_3 m_s0_3 na0 m_s0_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_4 m_s0_1 ci_t f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_5 x_s0 nb0 m_s0_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_6 m_s0_5 a0 m_s0_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_7 x_s0 b0 m_s0_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_8 m_s0_6 na0 m_s0_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_9 m_s0_4 ci_f f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_s0 f_s0 Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_s0 x_s0 Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_s0 x_s0 s0 VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_s0 s0 x_s0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_s0 s0 x_s0 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_s1_0 x_s1 b1 m_s1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_1 m_s1_2 a1 m_s1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_2 x_s1 nb1 m_s1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_3 m_s1_3 na1 m_s1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_4 m_s1_1 a0 m_s1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_5 m_s1_1 b0 m_s1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_6 m_s1_4 ci_t f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_7 m_s1_1 b0 m_s1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_8 m_s1_5 a0 m_s1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_9 m_s1_6 ci_f f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_10 x_s1 nb1 m_s1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_11 m_s1_8 a1 m_s1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_12 x_s1 b1 m_s1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_13 m_s1_9 na1 m_s1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_14 m_s1_7 nb0 m_s1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_15 m_s1_10 na0 m_s1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_16 m_s1_11 ci_t f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_17 m_s1_7 na0 m_s1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_18 m_s1_7 nb0 m_s1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_19 m_s1_12 ci_f f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_s1 f_s1 Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_s1 x_s1 Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_s1 x_s1 s1 VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_s1 s1 x_s1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_s1 s1 x_s1 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_co_t_0 x_co_t b1 m_co_t_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_1 m_co_t_1 a1 m_co_t_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_2 m_co_t_2 ci_t f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_3 m_co_t_2 ci_f f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_4 x_co_t a1 m_co_t_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_5 x_co_t b1 m_co_t_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_6 m_co_t_3 a0 m_co_t_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_7 m_co_t_3 b0 m_co_t_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_8 m_co_t_4 ci_t f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_9 m_co_t_3 b0 m_co_t_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_10 m_co_t_5 a0 m_co_t_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_11 m_co_t_6 ci_f f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_co_t f_co_t Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_co_t x_co_t Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_co_t x_co_t co_t VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_co_t co_t x_co_t VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_co_t co_t x_co_t VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_co_f_0 x_co_f nb1 m_co_f_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_1 m_co_f_1 na1 m_co_f_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_2 m_co_f_2 ci_t f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_3 m_co_f_2 ci_f f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_4 x_co_f na1 m_co_f_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_5 x_co_f nb1 m_co_f_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_6 m_co_f_3 nb0 m_co_f_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_7 m_co_f_4 na0 m_co_f_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_8 m_co_f_5 ci_t f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_9 m_co_f_3 na0 m_co_f_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_10 m_co_f_3 nb0 m_co_f_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_11 m_co_f_6 ci_f f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_co_f f_co_f Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_co_f x_co_f Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_co_f x_co_f co_f VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_co_f co_f x_co_f VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_co_f co_f x_co_f VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
.ends

.subckt rk_add2_cnear a0 b0 a1 b1 ci_t ci_f Req s0 s1 co_t co_f VDD VSS
*.PININFO a0:I b0:I a1:I b1:I ci_t:I ci_f:I Req:I s0:O s1:O co_t:O co_f:O VDD:B VSS:B
MNC0 na0 a0 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC0 na0 a0 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC1 nb0 b0 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC1 nb0 b0 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC2 na1 a1 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC2 na1 a1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MNC3 nb1 b1 VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 m=1
MPC3 nb1 b1 VDD VDD sg13_hv_pmos w=0.45u l=0.45u ng=1 m=1
MN_s0_0 x_s0 ci_t m_s0_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_1 m_s0_1 a0 m_s0_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_2 m_s0_2 b0 f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_3 m_s0_1 na0 m_s0_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_4 m_s0_3 nb0 f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_5 x_s0 ci_f m_s0_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_6 m_s0_4 a0 m_s0_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_7 m_s0_5 nb0 f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_8 m_s0_4 na0 m_s0_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s0_9 m_s0_6 b0 f_s0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_s0 f_s0 Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_s0 x_s0 Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_s0 x_s0 s0 VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_s0 s0 x_s0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_s0 s0 x_s0 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_s1_0 x_s1 ci_t m_s1_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_1 m_s1_2 a0 m_s1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_2 m_s1_2 b0 m_s1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_3 x_s1 ci_f m_s1_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_4 m_s1_3 a0 m_s1_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_5 m_s1_4 b0 m_s1_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_6 m_s1_1 a1 m_s1_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_7 m_s1_5 b1 f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_8 m_s1_1 na1 m_s1_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_9 m_s1_6 nb1 f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_10 x_s1 ci_t m_s1_8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_11 m_s1_8 na0 m_s1_9 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_12 m_s1_9 nb0 m_s1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_13 x_s1 ci_f m_s1_10 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_14 m_s1_10 na0 m_s1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_15 m_s1_10 nb0 m_s1_7 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_16 m_s1_7 a1 m_s1_11 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_17 m_s1_11 nb1 f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_18 m_s1_7 na1 m_s1_12 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_s1_19 m_s1_12 b1 f_s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_s1 f_s1 Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_s1 x_s1 Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_s1 x_s1 s1 VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_s1 s1 x_s1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_s1 s1 x_s1 VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_co_t_0 x_co_t ci_t m_co_t_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_1 x_co_t ci_f m_co_t_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_2 m_co_t_1 a1 m_co_t_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_3 m_co_t_2 b1 f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_4 x_co_t ci_t m_co_t_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_5 m_co_t_4 a0 m_co_t_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_6 m_co_t_4 b0 m_co_t_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_7 x_co_t ci_f m_co_t_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_8 m_co_t_5 a0 m_co_t_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_9 m_co_t_6 b0 m_co_t_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_10 m_co_t_3 a1 f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_t_11 m_co_t_3 b1 f_co_t VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_co_t f_co_t Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_co_t x_co_t Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_co_t x_co_t co_t VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_co_t co_t x_co_t VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_co_t co_t x_co_t VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
MN_co_f_0 x_co_f ci_t m_co_f_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_1 x_co_f ci_f m_co_f_1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_2 m_co_f_1 na1 m_co_f_2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_3 m_co_f_2 nb1 f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_4 x_co_f ci_t m_co_f_4 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_5 m_co_f_4 na0 m_co_f_5 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_6 m_co_f_5 nb0 m_co_f_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_7 x_co_f ci_f m_co_f_6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_8 m_co_f_6 na0 m_co_f_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_9 m_co_f_6 nb0 m_co_f_3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_10 m_co_f_3 na1 f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN_co_f_11 m_co_f_3 nb1 f_co_f VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MNF_co_f f_co_f Req VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MPP_co_f x_co_f Req VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPK_co_f x_co_f co_f VDD VDD sg13_hv_pmos w=0.35u l=1.2u ng=1 m=1
MNI_co_f co_f x_co_f VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
MPI_co_f co_f x_co_f VDD VDD sg13_hv_pmos w=0.9u l=0.45u ng=1 m=1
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

.subckt rk_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
MNCK1 CN CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPCK1 CN CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNMD s1 D VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNMC a CN s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPMD s2 D VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPMC a CLK s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNMFC a CLK s3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNMFB s3 b VSS VSS sg13_hv_nmos w=0.45u l=0.9u ng=1 m=1
MPMFC a CN s4 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPMFB s4 b VDD VDD sg13_hv_pmos w=0.6u l=0.9u ng=1 m=1
MNMA b a VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNMR b R VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPMA s5 a VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPMR b R s5 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNRB R RESET_B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPRB R RESET_B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNCK2 CN2 CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPCK2 CN2 CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNSD s6 b VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNSC c CLK s6 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPSD s7 b VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPSC c CN2 s7 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNSFC c CN2 s8 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNSFE s8 e VSS VSS sg13_hv_nmos w=0.45u l=0.9u ng=1 m=1
MPSFC c CLK s9 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPSFE s9 e VDD VDD sg13_hv_pmos w=0.6u l=0.9u ng=1 m=1
MNSC2 e c VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNSR e R VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPSC2 s10 c VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPSR e R s10 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNQN Q_N e VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPQN Q_N e VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNQ Q x VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPQ Q x VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNX x e VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPX x e VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends

.subckt rk_dlhq_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MNG GN GATE VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPG GN GATE VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNID s1 D VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNIC m GATE s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPID s2 D VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPIC m GN s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNFC m GN s3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNFQ s3 Q VSS VSS sg13_hv_nmos w=0.45u l=0.9u ng=1 m=1
MPFC m GATE s4 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPFQ s4 Q VDD VDD sg13_hv_pmos w=0.6u l=0.9u ng=1 m=1
MNQ Q m VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPQ Q m VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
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

.subckt rk_lgcp_1 CLK GATE GCLK VDD VSS
*.PININFO CLK:I GATE:I GCLK:O VDD:B VSS:B
MNC CN CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPC CN CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNID s1 GATE VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNIC X CN s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPID s2 GATE VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPIC X CLK s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNFC X CLK s3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNFQ s3 Q VSS VSS sg13_hv_nmos w=0.45u l=0.9u ng=1 m=1
MPFC X CN s4 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPFQ s4 Q VDD VDD sg13_hv_pmos w=0.6u l=0.9u ng=1 m=1
MNQ Q X VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPQ Q X VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNAQ nn Q s5 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNAC s5 CLK VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPAQ nn Q VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPAC nn CLK VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNO GCLK nn VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPO GCLK nn VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends

.subckt rk_mux2_1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MNS Sb S VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPS Sb S VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MN1D s1 A1 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MN1C nX S s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP1D s2 A1 VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MP1C nX Sb s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MN0C nX Sb s3 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MN0D s3 A0 VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MP0C nX S s4 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MP0D s4 A0 VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNX X nX VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPX X nX VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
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

.subckt rk_sighold SH VDD VSS
*.PININFO SH:B VDD:B VSS:B
MNI x SH VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPI x SH VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNK SH x VSS VSS sg13_hv_nmos w=0.45u l=1.0u ng=1 m=1
MPK SH x VDD VDD sg13_hv_pmos w=0.6u l=1.0u ng=1 m=1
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

.subckt rk_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA1 n A s1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNB1 s1 B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPA1 n A VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPB1 n B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNB2 m B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNA2 m A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNN Y n m VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPB2 s2 B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPA2 Y A s2 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPN Y n VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends

.subckt rk_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA1 n A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNB1 n B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPA1 n A s1 VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPB1 s1 B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MNB2 s2 B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNA2 Y A s2 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MNN Y n VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1
MPB2 m B VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPA2 m A VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
MPN Y n m VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends
