v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_dfrbp_1: rising-edge D flip-flop, asynchronous clear while RESET_B=0. Master (transparent while CLK=0): D -> clocked inverter -> a -> nor2(a,R) -> b -> clocked inverter -> a. Slave (transparent while CLK=1, own clock inverter CN2): b -> clocked inverter -> c -> nor2(c,R) -> e -> clocked inverter -> c. R = !RESET_B forces b = e = 0. Each output has its own driver: Q_N = !e, and Q = !x with x = !e (NX/PX), so neither output's delay depends on the other output's load. Keeper data devices L=0.9, rest L=0.45; N 0.45, P 0.6} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=D}
C {ipin.sym} -200 80 0 0 {name=p3 lab=RESET_B}
C {opin.sym} -200 120 0 0 {name=p4 lab=Q}
C {opin.sym} -200 160 0 0 {name=p5 lab=Q_N}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NCK1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=CLK}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=CN}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PCK1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=CLK}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NMD
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=D}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=s1}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=NMC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=CN}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VSS}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=a}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PMD
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=D}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VDD}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PMC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l5_0 lab=CLK}
C {lab_pin.sym} 1220 200 2 0 {name=l5_1 lab=VDD}
C {lab_pin.sym} 1220 170 2 0 {name=l5_2 lab=s2}
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NMFC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l6_0 lab=CLK}
C {lab_pin.sym} 20 400 2 0 {name=l6_1 lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l6_2 lab=a}
C {lab_pin.sym} 20 430 2 0 {name=l6_3 lab=s3}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=NMFB
l=0.9u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l7_0 lab=b}
C {lab_pin.sym} 260 400 2 0 {name=l7_1 lab=VSS}
C {lab_pin.sym} 260 370 2 0 {name=l7_2 lab=s3}
C {lab_pin.sym} 260 430 2 0 {name=l7_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=PMFC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l8_0 lab=CN}
C {lab_pin.sym} 500 400 2 0 {name=l8_1 lab=VDD}
C {lab_pin.sym} 500 370 2 0 {name=l8_2 lab=s4}
C {lab_pin.sym} 500 430 2 0 {name=l8_3 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=PMFB
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l9_0 lab=b}
C {lab_pin.sym} 740 400 2 0 {name=l9_1 lab=VDD}
C {lab_pin.sym} 740 370 2 0 {name=l9_2 lab=VDD}
C {lab_pin.sym} 740 430 2 0 {name=l9_3 lab=s4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=NMA
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 400 0 0 {name=l10_0 lab=a}
C {lab_pin.sym} 980 400 2 0 {name=l10_1 lab=VSS}
C {lab_pin.sym} 980 370 2 0 {name=l10_2 lab=b}
C {lab_pin.sym} 980 430 2 0 {name=l10_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=NMR
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l11_0 lab=R}
C {lab_pin.sym} 1220 400 2 0 {name=l11_1 lab=VSS}
C {lab_pin.sym} 1220 370 2 0 {name=l11_2 lab=b}
C {lab_pin.sym} 1220 430 2 0 {name=l11_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=PMA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l12_0 lab=a}
C {lab_pin.sym} 20 600 2 0 {name=l12_1 lab=VDD}
C {lab_pin.sym} 20 570 2 0 {name=l12_2 lab=VDD}
C {lab_pin.sym} 20 630 2 0 {name=l12_3 lab=s5}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 600 0 0 {name=PMR
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l13_0 lab=R}
C {lab_pin.sym} 260 600 2 0 {name=l13_1 lab=VDD}
C {lab_pin.sym} 260 570 2 0 {name=l13_2 lab=s5}
C {lab_pin.sym} 260 630 2 0 {name=l13_3 lab=b}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=NRB
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l14_0 lab=RESET_B}
C {lab_pin.sym} 500 600 2 0 {name=l14_1 lab=VSS}
C {lab_pin.sym} 500 570 2 0 {name=l14_2 lab=R}
C {lab_pin.sym} 500 630 2 0 {name=l14_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=PRB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l15_0 lab=RESET_B}
C {lab_pin.sym} 740 600 2 0 {name=l15_1 lab=VDD}
C {lab_pin.sym} 740 570 2 0 {name=l15_2 lab=VDD}
C {lab_pin.sym} 740 630 2 0 {name=l15_3 lab=R}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=NCK2
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 600 0 0 {name=l16_0 lab=CLK}
C {lab_pin.sym} 980 600 2 0 {name=l16_1 lab=VSS}
C {lab_pin.sym} 980 570 2 0 {name=l16_2 lab=CN2}
C {lab_pin.sym} 980 630 2 0 {name=l16_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=PCK2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l17_0 lab=CLK}
C {lab_pin.sym} 1220 600 2 0 {name=l17_1 lab=VDD}
C {lab_pin.sym} 1220 570 2 0 {name=l17_2 lab=VDD}
C {lab_pin.sym} 1220 630 2 0 {name=l17_3 lab=CN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=NSD
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 800 0 0 {name=l18_0 lab=b}
C {lab_pin.sym} 20 800 2 0 {name=l18_1 lab=VSS}
C {lab_pin.sym} 20 770 2 0 {name=l18_2 lab=s6}
C {lab_pin.sym} 20 830 2 0 {name=l18_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=NSC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 800 0 0 {name=l19_0 lab=CLK}
C {lab_pin.sym} 260 800 2 0 {name=l19_1 lab=VSS}
C {lab_pin.sym} 260 770 2 0 {name=l19_2 lab=c}
C {lab_pin.sym} 260 830 2 0 {name=l19_3 lab=s6}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=PSD
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 800 0 0 {name=l20_0 lab=b}
C {lab_pin.sym} 500 800 2 0 {name=l20_1 lab=VDD}
C {lab_pin.sym} 500 770 2 0 {name=l20_2 lab=VDD}
C {lab_pin.sym} 500 830 2 0 {name=l20_3 lab=s7}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=PSC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 800 0 0 {name=l21_0 lab=CN2}
C {lab_pin.sym} 740 800 2 0 {name=l21_1 lab=VDD}
C {lab_pin.sym} 740 770 2 0 {name=l21_2 lab=s7}
C {lab_pin.sym} 740 830 2 0 {name=l21_3 lab=c}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=NSFC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 800 0 0 {name=l22_0 lab=CN2}
C {lab_pin.sym} 980 800 2 0 {name=l22_1 lab=VSS}
C {lab_pin.sym} 980 770 2 0 {name=l22_2 lab=c}
C {lab_pin.sym} 980 830 2 0 {name=l22_3 lab=s8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=NSFE
l=0.9u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 800 0 0 {name=l23_0 lab=e}
C {lab_pin.sym} 1220 800 2 0 {name=l23_1 lab=VSS}
C {lab_pin.sym} 1220 770 2 0 {name=l23_2 lab=s8}
C {lab_pin.sym} 1220 830 2 0 {name=l23_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=PSFC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1000 0 0 {name=l24_0 lab=CLK}
C {lab_pin.sym} 20 1000 2 0 {name=l24_1 lab=VDD}
C {lab_pin.sym} 20 970 2 0 {name=l24_2 lab=s9}
C {lab_pin.sym} 20 1030 2 0 {name=l24_3 lab=c}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1000 0 0 {name=PSFE
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1000 0 0 {name=l25_0 lab=e}
C {lab_pin.sym} 260 1000 2 0 {name=l25_1 lab=VDD}
C {lab_pin.sym} 260 970 2 0 {name=l25_2 lab=VDD}
C {lab_pin.sym} 260 1030 2 0 {name=l25_3 lab=s9}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=NSC2
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1000 0 0 {name=l26_0 lab=c}
C {lab_pin.sym} 500 1000 2 0 {name=l26_1 lab=VSS}
C {lab_pin.sym} 500 970 2 0 {name=l26_2 lab=e}
C {lab_pin.sym} 500 1030 2 0 {name=l26_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=NSR
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1000 0 0 {name=l27_0 lab=R}
C {lab_pin.sym} 740 1000 2 0 {name=l27_1 lab=VSS}
C {lab_pin.sym} 740 970 2 0 {name=l27_2 lab=e}
C {lab_pin.sym} 740 1030 2 0 {name=l27_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1000 0 0 {name=PSC2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 1000 0 0 {name=l28_0 lab=c}
C {lab_pin.sym} 980 1000 2 0 {name=l28_1 lab=VDD}
C {lab_pin.sym} 980 970 2 0 {name=l28_2 lab=VDD}
C {lab_pin.sym} 980 1030 2 0 {name=l28_3 lab=s10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=PSR
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1000 0 0 {name=l29_0 lab=R}
C {lab_pin.sym} 1220 1000 2 0 {name=l29_1 lab=VDD}
C {lab_pin.sym} 1220 970 2 0 {name=l29_2 lab=s10}
C {lab_pin.sym} 1220 1030 2 0 {name=l29_3 lab=e}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=NQN
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l30_0 lab=e}
C {lab_pin.sym} 20 1200 2 0 {name=l30_1 lab=VSS}
C {lab_pin.sym} 20 1170 2 0 {name=l30_2 lab=Q_N}
C {lab_pin.sym} 20 1230 2 0 {name=l30_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1200 0 0 {name=PQN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1200 0 0 {name=l31_0 lab=e}
C {lab_pin.sym} 260 1200 2 0 {name=l31_1 lab=VDD}
C {lab_pin.sym} 260 1170 2 0 {name=l31_2 lab=VDD}
C {lab_pin.sym} 260 1230 2 0 {name=l31_3 lab=Q_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=NQ
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1200 0 0 {name=l32_0 lab=x}
C {lab_pin.sym} 500 1200 2 0 {name=l32_1 lab=VSS}
C {lab_pin.sym} 500 1170 2 0 {name=l32_2 lab=Q}
C {lab_pin.sym} 500 1230 2 0 {name=l32_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1200 0 0 {name=PQ
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1200 0 0 {name=l33_0 lab=x}
C {lab_pin.sym} 740 1200 2 0 {name=l33_1 lab=VDD}
C {lab_pin.sym} 740 1170 2 0 {name=l33_2 lab=VDD}
C {lab_pin.sym} 740 1230 2 0 {name=l33_3 lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=NX
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1200 0 0 {name=l34_0 lab=e}
C {lab_pin.sym} 980 1200 2 0 {name=l34_1 lab=VSS}
C {lab_pin.sym} 980 1170 2 0 {name=l34_2 lab=x}
C {lab_pin.sym} 980 1230 2 0 {name=l34_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=PX
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1200 0 0 {name=l35_0 lab=e}
C {lab_pin.sym} 1220 1200 2 0 {name=l35_1 lab=VDD}
C {lab_pin.sym} 1220 1170 2 0 {name=l35_2 lab=VDD}
C {lab_pin.sym} 1220 1230 2 0 {name=l35_3 lab=x}
