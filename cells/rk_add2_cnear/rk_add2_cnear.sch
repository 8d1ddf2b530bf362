v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_add2_cnear: two-bit dynamic adder, dual-rail carry (Low Energy Asynchronous Architectures, Sec. 2.2 and 3.2); carry transistors next to the precharged node. Dynamic nodes x_* precharged on Req low, evaluated through footer NF_*; weak keeper PK_*; s0=~x_s0, s1=~x_s1, co_t=~x_co_t, co_f=~x_co_f} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=b0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=a1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=b1}
C {ipin.sym} -200 160 0 0 {name=p5 lab=ci_t}
C {ipin.sym} -200 200 0 0 {name=p6 lab=ci_f}
C {ipin.sym} -200 240 0 0 {name=p7 lab=Req}
C {opin.sym} -200 280 0 0 {name=p8 lab=s0}
C {opin.sym} -200 320 0 0 {name=p9 lab=s1}
C {opin.sym} -200 360 0 0 {name=p10 lab=co_t}
C {opin.sym} -200 400 0 0 {name=p11 lab=co_f}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NC0
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=a0}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=na0}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PC0
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=a0}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=na0}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NC1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=b0}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=nb0}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PC1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=b0}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VDD}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=VDD}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=nb0}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=NC2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=a1}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VSS}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=na1}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PC2
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l5_0 lab=a1}
C {lab_pin.sym} 1220 200 2 0 {name=l5_1 lab=VDD}
C {lab_pin.sym} 1220 170 2 0 {name=l5_2 lab=VDD}
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=na1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NC3
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l6_0 lab=b1}
C {lab_pin.sym} 20 400 2 0 {name=l6_1 lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l6_2 lab=nb1}
C {lab_pin.sym} 20 430 2 0 {name=l6_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=PC3
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l7_0 lab=b1}
C {lab_pin.sym} 260 400 2 0 {name=l7_1 lab=VDD}
C {lab_pin.sym} 260 370 2 0 {name=l7_2 lab=VDD}
C {lab_pin.sym} 260 430 2 0 {name=l7_3 lab=nb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=N_s0_0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l8_0 lab=ci_t}
C {lab_pin.sym} 500 400 2 0 {name=l8_1 lab=VSS}
C {lab_pin.sym} 500 370 2 0 {name=l8_2 lab=x_s0}
C {lab_pin.sym} 500 430 2 0 {name=l8_3 lab=m_s0_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=N_s0_1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l9_0 lab=a0}
C {lab_pin.sym} 740 400 2 0 {name=l9_1 lab=VSS}
C {lab_pin.sym} 740 370 2 0 {name=l9_2 lab=m_s0_1}
C {lab_pin.sym} 740 430 2 0 {name=l9_3 lab=m_s0_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=N_s0_2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 400 0 0 {name=l10_0 lab=b0}
C {lab_pin.sym} 980 400 2 0 {name=l10_1 lab=VSS}
C {lab_pin.sym} 980 370 2 0 {name=l10_2 lab=m_s0_2}
C {lab_pin.sym} 980 430 2 0 {name=l10_3 lab=f_s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=N_s0_3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l11_0 lab=na0}
C {lab_pin.sym} 1220 400 2 0 {name=l11_1 lab=VSS}
C {lab_pin.sym} 1220 370 2 0 {name=l11_2 lab=m_s0_1}
C {lab_pin.sym} 1220 430 2 0 {name=l11_3 lab=m_s0_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=N_s0_4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l12_0 lab=nb0}
C {lab_pin.sym} 20 600 2 0 {name=l12_1 lab=VSS}
C {lab_pin.sym} 20 570 2 0 {name=l12_2 lab=m_s0_3}
C {lab_pin.sym} 20 630 2 0 {name=l12_3 lab=f_s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=N_s0_5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l13_0 lab=ci_f}
C {lab_pin.sym} 260 600 2 0 {name=l13_1 lab=VSS}
C {lab_pin.sym} 260 570 2 0 {name=l13_2 lab=x_s0}
C {lab_pin.sym} 260 630 2 0 {name=l13_3 lab=m_s0_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=N_s0_6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l14_0 lab=a0}
C {lab_pin.sym} 500 600 2 0 {name=l14_1 lab=VSS}
C {lab_pin.sym} 500 570 2 0 {name=l14_2 lab=m_s0_4}
C {lab_pin.sym} 500 630 2 0 {name=l14_3 lab=m_s0_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=N_s0_7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l15_0 lab=nb0}
C {lab_pin.sym} 740 600 2 0 {name=l15_1 lab=VSS}
C {lab_pin.sym} 740 570 2 0 {name=l15_2 lab=m_s0_5}
C {lab_pin.sym} 740 630 2 0 {name=l15_3 lab=f_s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=N_s0_8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 600 0 0 {name=l16_0 lab=na0}
C {lab_pin.sym} 980 600 2 0 {name=l16_1 lab=VSS}
C {lab_pin.sym} 980 570 2 0 {name=l16_2 lab=m_s0_4}
C {lab_pin.sym} 980 630 2 0 {name=l16_3 lab=m_s0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=N_s0_9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l17_0 lab=b0}
C {lab_pin.sym} 1220 600 2 0 {name=l17_1 lab=VSS}
C {lab_pin.sym} 1220 570 2 0 {name=l17_2 lab=m_s0_6}
C {lab_pin.sym} 1220 630 2 0 {name=l17_3 lab=f_s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=NF_s0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 800 0 0 {name=l18_0 lab=Req}
C {lab_pin.sym} 20 800 2 0 {name=l18_1 lab=VSS}
C {lab_pin.sym} 20 770 2 0 {name=l18_2 lab=f_s0}
C {lab_pin.sym} 20 830 2 0 {name=l18_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 800 0 0 {name=PP_s0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 800 0 0 {name=l19_0 lab=Req}
C {lab_pin.sym} 260 800 2 0 {name=l19_1 lab=VDD}
C {lab_pin.sym} 260 770 2 0 {name=l19_2 lab=VDD}
C {lab_pin.sym} 260 830 2 0 {name=l19_3 lab=x_s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 800 0 0 {name=PK_s0
l=1.2u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 800 0 0 {name=l20_0 lab=s0}
C {lab_pin.sym} 500 800 2 0 {name=l20_1 lab=VDD}
C {lab_pin.sym} 500 770 2 0 {name=l20_2 lab=VDD}
C {lab_pin.sym} 500 830 2 0 {name=l20_3 lab=x_s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=NI_s0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 800 0 0 {name=l21_0 lab=x_s0}
C {lab_pin.sym} 740 800 2 0 {name=l21_1 lab=VSS}
C {lab_pin.sym} 740 770 2 0 {name=l21_2 lab=s0}
C {lab_pin.sym} 740 830 2 0 {name=l21_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=PI_s0
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 800 0 0 {name=l22_0 lab=x_s0}
C {lab_pin.sym} 980 800 2 0 {name=l22_1 lab=VDD}
C {lab_pin.sym} 980 770 2 0 {name=l22_2 lab=VDD}
C {lab_pin.sym} 980 830 2 0 {name=l22_3 lab=s0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=N_s1_0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 800 0 0 {name=l23_0 lab=ci_t}
C {lab_pin.sym} 1220 800 2 0 {name=l23_1 lab=VSS}
C {lab_pin.sym} 1220 770 2 0 {name=l23_2 lab=x_s1}
C {lab_pin.sym} 1220 830 2 0 {name=l23_3 lab=m_s1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=N_s1_1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1000 0 0 {name=l24_0 lab=a0}
C {lab_pin.sym} 20 1000 2 0 {name=l24_1 lab=VSS}
C {lab_pin.sym} 20 970 2 0 {name=l24_2 lab=m_s1_2}
C {lab_pin.sym} 20 1030 2 0 {name=l24_3 lab=m_s1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=N_s1_2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1000 0 0 {name=l25_0 lab=b0}
C {lab_pin.sym} 260 1000 2 0 {name=l25_1 lab=VSS}
C {lab_pin.sym} 260 970 2 0 {name=l25_2 lab=m_s1_2}
C {lab_pin.sym} 260 1030 2 0 {name=l25_3 lab=m_s1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1000 0 0 {name=N_s1_3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1000 0 0 {name=l26_0 lab=ci_f}
C {lab_pin.sym} 500 1000 2 0 {name=l26_1 lab=VSS}
C {lab_pin.sym} 500 970 2 0 {name=l26_2 lab=x_s1}
C {lab_pin.sym} 500 1030 2 0 {name=l26_3 lab=m_s1_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1000 0 0 {name=N_s1_4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1000 0 0 {name=l27_0 lab=a0}
C {lab_pin.sym} 740 1000 2 0 {name=l27_1 lab=VSS}
C {lab_pin.sym} 740 970 2 0 {name=l27_2 lab=m_s1_3}
C {lab_pin.sym} 740 1030 2 0 {name=l27_3 lab=m_s1_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=N_s1_5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1000 0 0 {name=l28_0 lab=b0}
C {lab_pin.sym} 980 1000 2 0 {name=l28_1 lab=VSS}
C {lab_pin.sym} 980 970 2 0 {name=l28_2 lab=m_s1_4}
C {lab_pin.sym} 980 1030 2 0 {name=l28_3 lab=m_s1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=N_s1_6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1000 0 0 {name=l29_0 lab=a1}
C {lab_pin.sym} 1220 1000 2 0 {name=l29_1 lab=VSS}
C {lab_pin.sym} 1220 970 2 0 {name=l29_2 lab=m_s1_1}
C {lab_pin.sym} 1220 1030 2 0 {name=l29_3 lab=m_s1_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=N_s1_7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l30_0 lab=b1}
C {lab_pin.sym} 20 1200 2 0 {name=l30_1 lab=VSS}
C {lab_pin.sym} 20 1170 2 0 {name=l30_2 lab=m_s1_5}
C {lab_pin.sym} 20 1230 2 0 {name=l30_3 lab=f_s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1200 0 0 {name=N_s1_8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1200 0 0 {name=l31_0 lab=na1}
C {lab_pin.sym} 260 1200 2 0 {name=l31_1 lab=VSS}
C {lab_pin.sym} 260 1170 2 0 {name=l31_2 lab=m_s1_1}
C {lab_pin.sym} 260 1230 2 0 {name=l31_3 lab=m_s1_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1200 0 0 {name=N_s1_9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1200 0 0 {name=l32_0 lab=nb1}
C {lab_pin.sym} 500 1200 2 0 {name=l32_1 lab=VSS}
C {lab_pin.sym} 500 1170 2 0 {name=l32_2 lab=m_s1_6}
C {lab_pin.sym} 500 1230 2 0 {name=l32_3 lab=f_s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1200 0 0 {name=N_s1_10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1200 0 0 {name=l33_0 lab=ci_t}
C {lab_pin.sym} 740 1200 2 0 {name=l33_1 lab=VSS}
C {lab_pin.sym} 740 1170 2 0 {name=l33_2 lab=x_s1}
C {lab_pin.sym} 740 1230 2 0 {name=l33_3 lab=m_s1_8}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=N_s1_11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1200 0 0 {name=l34_0 lab=na0}
C {lab_pin.sym} 980 1200 2 0 {name=l34_1 lab=VSS}
C {lab_pin.sym} 980 1170 2 0 {name=l34_2 lab=m_s1_8}
C {lab_pin.sym} 980 1230 2 0 {name=l34_3 lab=m_s1_9}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=N_s1_12
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1200 0 0 {name=l35_0 lab=nb0}
C {lab_pin.sym} 1220 1200 2 0 {name=l35_1 lab=VSS}
C {lab_pin.sym} 1220 1170 2 0 {name=l35_2 lab=m_s1_9}
C {lab_pin.sym} 1220 1230 2 0 {name=l35_3 lab=m_s1_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=N_s1_13
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1400 0 0 {name=l36_0 lab=ci_f}
C {lab_pin.sym} 20 1400 2 0 {name=l36_1 lab=VSS}
C {lab_pin.sym} 20 1370 2 0 {name=l36_2 lab=x_s1}
C {lab_pin.sym} 20 1430 2 0 {name=l36_3 lab=m_s1_10}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1400 0 0 {name=N_s1_14
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1400 0 0 {name=l37_0 lab=na0}
C {lab_pin.sym} 260 1400 2 0 {name=l37_1 lab=VSS}
C {lab_pin.sym} 260 1370 2 0 {name=l37_2 lab=m_s1_10}
C {lab_pin.sym} 260 1430 2 0 {name=l37_3 lab=m_s1_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1400 0 0 {name=N_s1_15
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1400 0 0 {name=l38_0 lab=nb0}
C {lab_pin.sym} 500 1400 2 0 {name=l38_1 lab=VSS}
C {lab_pin.sym} 500 1370 2 0 {name=l38_2 lab=m_s1_10}
C {lab_pin.sym} 500 1430 2 0 {name=l38_3 lab=m_s1_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1400 0 0 {name=N_s1_16
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1400 0 0 {name=l39_0 lab=a1}
C {lab_pin.sym} 740 1400 2 0 {name=l39_1 lab=VSS}
C {lab_pin.sym} 740 1370 2 0 {name=l39_2 lab=m_s1_7}
C {lab_pin.sym} 740 1430 2 0 {name=l39_3 lab=m_s1_11}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1400 0 0 {name=N_s1_17
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1400 0 0 {name=l40_0 lab=nb1}
C {lab_pin.sym} 980 1400 2 0 {name=l40_1 lab=VSS}
C {lab_pin.sym} 980 1370 2 0 {name=l40_2 lab=m_s1_11}
C {lab_pin.sym} 980 1430 2 0 {name=l40_3 lab=f_s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=N_s1_18
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1400 0 0 {name=l41_0 lab=na1}
C {lab_pin.sym} 1220 1400 2 0 {name=l41_1 lab=VSS}
C {lab_pin.sym} 1220 1370 2 0 {name=l41_2 lab=m_s1_7}
C {lab_pin.sym} 1220 1430 2 0 {name=l41_3 lab=m_s1_12}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=N_s1_19
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1600 0 0 {name=l42_0 lab=b1}
C {lab_pin.sym} 20 1600 2 0 {name=l42_1 lab=VSS}
C {lab_pin.sym} 20 1570 2 0 {name=l42_2 lab=m_s1_12}
C {lab_pin.sym} 20 1630 2 0 {name=l42_3 lab=f_s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1600 0 0 {name=NF_s1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1600 0 0 {name=l43_0 lab=Req}
C {lab_pin.sym} 260 1600 2 0 {name=l43_1 lab=VSS}
C {lab_pin.sym} 260 1570 2 0 {name=l43_2 lab=f_s1}
C {lab_pin.sym} 260 1630 2 0 {name=l43_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1600 0 0 {name=PP_s1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 1600 0 0 {name=l44_0 lab=Req}
C {lab_pin.sym} 500 1600 2 0 {name=l44_1 lab=VDD}
C {lab_pin.sym} 500 1570 2 0 {name=l44_2 lab=VDD}
C {lab_pin.sym} 500 1630 2 0 {name=l44_3 lab=x_s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=PK_s1
l=1.2u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 1600 0 0 {name=l45_0 lab=s1}
C {lab_pin.sym} 740 1600 2 0 {name=l45_1 lab=VDD}
C {lab_pin.sym} 740 1570 2 0 {name=l45_2 lab=VDD}
C {lab_pin.sym} 740 1630 2 0 {name=l45_3 lab=x_s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=NI_s1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1600 0 0 {name=l46_0 lab=x_s1}
C {lab_pin.sym} 980 1600 2 0 {name=l46_1 lab=VSS}
C {lab_pin.sym} 980 1570 2 0 {name=l46_2 lab=s1}
C {lab_pin.sym} 980 1630 2 0 {name=l46_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=PI_s1
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1600 0 0 {name=l47_0 lab=x_s1}
C {lab_pin.sym} 1220 1600 2 0 {name=l47_1 lab=VDD}
C {lab_pin.sym} 1220 1570 2 0 {name=l47_2 lab=VDD}
C {lab_pin.sym} 1220 1630 2 0 {name=l47_3 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=N_co_t_0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1800 0 0 {name=l48_0 lab=ci_t}
C {lab_pin.sym} 20 1800 2 0 {name=l48_1 lab=VSS}
C {lab_pin.sym} 20 1770 2 0 {name=l48_2 lab=x_co_t}
C {lab_pin.sym} 20 1830 2 0 {name=l48_3 lab=m_co_t_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1800 0 0 {name=N_co_t_1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1800 0 0 {name=l49_0 lab=ci_f}
C {lab_pin.sym} 260 1800 2 0 {name=l49_1 lab=VSS}
C {lab_pin.sym} 260 1770 2 0 {name=l49_2 lab=x_co_t}
C {lab_pin.sym} 260 1830 2 0 {name=l49_3 lab=m_co_t_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1800 0 0 {name=N_co_t_2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1800 0 0 {name=l50_0 lab=a1}
C {lab_pin.sym} 500 1800 2 0 {name=l50_1 lab=VSS}
C {lab_pin.sym} 500 1770 2 0 {name=l50_2 lab=m_co_t_1}
C {lab_pin.sym} 500 1830 2 0 {name=l50_3 lab=m_co_t_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=N_co_t_3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1800 0 0 {name=l51_0 lab=b1}
C {lab_pin.sym} 740 1800 2 0 {name=l51_1 lab=VSS}
C {lab_pin.sym} 740 1770 2 0 {name=l51_2 lab=m_co_t_2}
C {lab_pin.sym} 740 1830 2 0 {name=l51_3 lab=f_co_t}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1800 0 0 {name=N_co_t_4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 1800 0 0 {name=l52_0 lab=ci_t}
C {lab_pin.sym} 980 1800 2 0 {name=l52_1 lab=VSS}
C {lab_pin.sym} 980 1770 2 0 {name=l52_2 lab=x_co_t}
C {lab_pin.sym} 980 1830 2 0 {name=l52_3 lab=m_co_t_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=N_co_t_5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1800 0 0 {name=l53_0 lab=a0}
C {lab_pin.sym} 1220 1800 2 0 {name=l53_1 lab=VSS}
C {lab_pin.sym} 1220 1770 2 0 {name=l53_2 lab=m_co_t_4}
C {lab_pin.sym} 1220 1830 2 0 {name=l53_3 lab=m_co_t_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=N_co_t_6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2000 0 0 {name=l54_0 lab=b0}
C {lab_pin.sym} 20 2000 2 0 {name=l54_1 lab=VSS}
C {lab_pin.sym} 20 1970 2 0 {name=l54_2 lab=m_co_t_4}
C {lab_pin.sym} 20 2030 2 0 {name=l54_3 lab=m_co_t_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2000 0 0 {name=N_co_t_7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 2000 0 0 {name=l55_0 lab=ci_f}
C {lab_pin.sym} 260 2000 2 0 {name=l55_1 lab=VSS}
C {lab_pin.sym} 260 1970 2 0 {name=l55_2 lab=x_co_t}
C {lab_pin.sym} 260 2030 2 0 {name=l55_3 lab=m_co_t_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2000 0 0 {name=N_co_t_8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2000 0 0 {name=l56_0 lab=a0}
C {lab_pin.sym} 500 2000 2 0 {name=l56_1 lab=VSS}
C {lab_pin.sym} 500 1970 2 0 {name=l56_2 lab=m_co_t_5}
C {lab_pin.sym} 500 2030 2 0 {name=l56_3 lab=m_co_t_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2000 0 0 {name=N_co_t_9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2000 0 0 {name=l57_0 lab=b0}
C {lab_pin.sym} 740 2000 2 0 {name=l57_1 lab=VSS}
C {lab_pin.sym} 740 1970 2 0 {name=l57_2 lab=m_co_t_6}
C {lab_pin.sym} 740 2030 2 0 {name=l57_3 lab=m_co_t_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2000 0 0 {name=N_co_t_10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 2000 0 0 {name=l58_0 lab=a1}
C {lab_pin.sym} 980 2000 2 0 {name=l58_1 lab=VSS}
C {lab_pin.sym} 980 1970 2 0 {name=l58_2 lab=m_co_t_3}
C {lab_pin.sym} 980 2030 2 0 {name=l58_3 lab=f_co_t}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=N_co_t_11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2000 0 0 {name=l59_0 lab=b1}
C {lab_pin.sym} 1220 2000 2 0 {name=l59_1 lab=VSS}
C {lab_pin.sym} 1220 1970 2 0 {name=l59_2 lab=m_co_t_3}
C {lab_pin.sym} 1220 2030 2 0 {name=l59_3 lab=f_co_t}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=NF_co_t
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2200 0 0 {name=l60_0 lab=Req}
C {lab_pin.sym} 20 2200 2 0 {name=l60_1 lab=VSS}
C {lab_pin.sym} 20 2170 2 0 {name=l60_2 lab=f_co_t}
C {lab_pin.sym} 20 2230 2 0 {name=l60_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2200 0 0 {name=PP_co_t
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2200 0 0 {name=l61_0 lab=Req}
C {lab_pin.sym} 260 2200 2 0 {name=l61_1 lab=VDD}
C {lab_pin.sym} 260 2170 2 0 {name=l61_2 lab=VDD}
C {lab_pin.sym} 260 2230 2 0 {name=l61_3 lab=x_co_t}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2200 0 0 {name=PK_co_t
l=1.2u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 2200 0 0 {name=l62_0 lab=co_t}
C {lab_pin.sym} 500 2200 2 0 {name=l62_1 lab=VDD}
C {lab_pin.sym} 500 2170 2 0 {name=l62_2 lab=VDD}
C {lab_pin.sym} 500 2230 2 0 {name=l62_3 lab=x_co_t}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2200 0 0 {name=NI_co_t
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2200 0 0 {name=l63_0 lab=x_co_t}
C {lab_pin.sym} 740 2200 2 0 {name=l63_1 lab=VSS}
C {lab_pin.sym} 740 2170 2 0 {name=l63_2 lab=co_t}
C {lab_pin.sym} 740 2230 2 0 {name=l63_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2200 0 0 {name=PI_co_t
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 2200 0 0 {name=l64_0 lab=x_co_t}
C {lab_pin.sym} 980 2200 2 0 {name=l64_1 lab=VDD}
C {lab_pin.sym} 980 2170 2 0 {name=l64_2 lab=VDD}
C {lab_pin.sym} 980 2230 2 0 {name=l64_3 lab=co_t}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=N_co_f_0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2200 0 0 {name=l65_0 lab=ci_t}
C {lab_pin.sym} 1220 2200 2 0 {name=l65_1 lab=VSS}
C {lab_pin.sym} 1220 2170 2 0 {name=l65_2 lab=x_co_f}
C {lab_pin.sym} 1220 2230 2 0 {name=l65_3 lab=m_co_f_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=N_co_f_1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2400 0 0 {name=l66_0 lab=ci_f}
C {lab_pin.sym} 20 2400 2 0 {name=l66_1 lab=VSS}
C {lab_pin.sym} 20 2370 2 0 {name=l66_2 lab=x_co_f}
C {lab_pin.sym} 20 2430 2 0 {name=l66_3 lab=m_co_f_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2400 0 0 {name=N_co_f_2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 2400 0 0 {name=l67_0 lab=na1}
C {lab_pin.sym} 260 2400 2 0 {name=l67_1 lab=VSS}
C {lab_pin.sym} 260 2370 2 0 {name=l67_2 lab=m_co_f_1}
C {lab_pin.sym} 260 2430 2 0 {name=l67_3 lab=m_co_f_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2400 0 0 {name=N_co_f_3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2400 0 0 {name=l68_0 lab=nb1}
C {lab_pin.sym} 500 2400 2 0 {name=l68_1 lab=VSS}
C {lab_pin.sym} 500 2370 2 0 {name=l68_2 lab=m_co_f_2}
C {lab_pin.sym} 500 2430 2 0 {name=l68_3 lab=f_co_f}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2400 0 0 {name=N_co_f_4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2400 0 0 {name=l69_0 lab=ci_t}
C {lab_pin.sym} 740 2400 2 0 {name=l69_1 lab=VSS}
C {lab_pin.sym} 740 2370 2 0 {name=l69_2 lab=x_co_f}
C {lab_pin.sym} 740 2430 2 0 {name=l69_3 lab=m_co_f_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2400 0 0 {name=N_co_f_5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 2400 0 0 {name=l70_0 lab=na0}
C {lab_pin.sym} 980 2400 2 0 {name=l70_1 lab=VSS}
C {lab_pin.sym} 980 2370 2 0 {name=l70_2 lab=m_co_f_4}
C {lab_pin.sym} 980 2430 2 0 {name=l70_3 lab=m_co_f_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=N_co_f_6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2400 0 0 {name=l71_0 lab=nb0}
C {lab_pin.sym} 1220 2400 2 0 {name=l71_1 lab=VSS}
C {lab_pin.sym} 1220 2370 2 0 {name=l71_2 lab=m_co_f_5}
C {lab_pin.sym} 1220 2430 2 0 {name=l71_3 lab=m_co_f_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=N_co_f_7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 2600 0 0 {name=l72_0 lab=ci_f}
C {lab_pin.sym} 20 2600 2 0 {name=l72_1 lab=VSS}
C {lab_pin.sym} 20 2570 2 0 {name=l72_2 lab=x_co_f}
C {lab_pin.sym} 20 2630 2 0 {name=l72_3 lab=m_co_f_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2600 0 0 {name=N_co_f_8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 2600 0 0 {name=l73_0 lab=na0}
C {lab_pin.sym} 260 2600 2 0 {name=l73_1 lab=VSS}
C {lab_pin.sym} 260 2570 2 0 {name=l73_2 lab=m_co_f_6}
C {lab_pin.sym} 260 2630 2 0 {name=l73_3 lab=m_co_f_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2600 0 0 {name=N_co_f_9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2600 0 0 {name=l74_0 lab=nb0}
C {lab_pin.sym} 500 2600 2 0 {name=l74_1 lab=VSS}
C {lab_pin.sym} 500 2570 2 0 {name=l74_2 lab=m_co_f_6}
C {lab_pin.sym} 500 2630 2 0 {name=l74_3 lab=m_co_f_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2600 0 0 {name=N_co_f_10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2600 0 0 {name=l75_0 lab=na1}
C {lab_pin.sym} 740 2600 2 0 {name=l75_1 lab=VSS}
C {lab_pin.sym} 740 2570 2 0 {name=l75_2 lab=m_co_f_3}
C {lab_pin.sym} 740 2630 2 0 {name=l75_3 lab=f_co_f}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2600 0 0 {name=N_co_f_11
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 2600 0 0 {name=l76_0 lab=nb1}
C {lab_pin.sym} 980 2600 2 0 {name=l76_1 lab=VSS}
C {lab_pin.sym} 980 2570 2 0 {name=l76_2 lab=m_co_f_3}
C {lab_pin.sym} 980 2630 2 0 {name=l76_3 lab=f_co_f}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=NF_co_f
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 2600 0 0 {name=l77_0 lab=Req}
C {lab_pin.sym} 1220 2600 2 0 {name=l77_1 lab=VSS}
C {lab_pin.sym} 1220 2570 2 0 {name=l77_2 lab=f_co_f}
C {lab_pin.sym} 1220 2630 2 0 {name=l77_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=PP_co_f
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2800 0 0 {name=l78_0 lab=Req}
C {lab_pin.sym} 20 2800 2 0 {name=l78_1 lab=VDD}
C {lab_pin.sym} 20 2770 2 0 {name=l78_2 lab=VDD}
C {lab_pin.sym} 20 2830 2 0 {name=l78_3 lab=x_co_f}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2800 0 0 {name=PK_co_f
l=1.2u
w=0.35u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2800 0 0 {name=l79_0 lab=co_f}
C {lab_pin.sym} 260 2800 2 0 {name=l79_1 lab=VDD}
C {lab_pin.sym} 260 2770 2 0 {name=l79_2 lab=VDD}
C {lab_pin.sym} 260 2830 2 0 {name=l79_3 lab=x_co_f}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2800 0 0 {name=NI_co_f
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 2800 0 0 {name=l80_0 lab=x_co_f}
C {lab_pin.sym} 500 2800 2 0 {name=l80_1 lab=VSS}
C {lab_pin.sym} 500 2770 2 0 {name=l80_2 lab=co_f}
C {lab_pin.sym} 500 2830 2 0 {name=l80_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2800 0 0 {name=PI_co_f
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 2800 0 0 {name=l81_0 lab=x_co_f}
C {lab_pin.sym} 740 2800 2 0 {name=l81_1 lab=VDD}
C {lab_pin.sym} 740 2770 2 0 {name=l81_2 lab=VDD}
C {lab_pin.sym} 740 2830 2 0 {name=l81_3 lab=co_f}
