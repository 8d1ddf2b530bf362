v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_xor2_1: Y = A ^ B = a21oi(A, B, n) with n = nor2(A, B). N 0.45/0.45, P 0.6/0.45 (narrow diffusions of the row)} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {opin.sym} -200 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NA1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=n}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=NB1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=B}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VSS}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=n}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 200 0 0 {name=PA1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=A}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VDD}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=s1}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=n}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PB1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=B}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VDD}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=VDD}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=NB2
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=B}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VSS}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=s2}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=NA2
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l5_0 lab=A}
C {lab_pin.sym} 1220 200 2 0 {name=l5_1 lab=VSS}
C {lab_pin.sym} 1220 170 2 0 {name=l5_2 lab=Y}
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=s2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NN
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l6_0 lab=n}
C {lab_pin.sym} 20 400 2 0 {name=l6_1 lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l6_2 lab=Y}
C {lab_pin.sym} 20 430 2 0 {name=l6_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 400 0 0 {name=PB2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l7_0 lab=B}
C {lab_pin.sym} 260 400 2 0 {name=l7_1 lab=VDD}
C {lab_pin.sym} 260 370 2 0 {name=l7_2 lab=VDD}
C {lab_pin.sym} 260 430 2 0 {name=l7_3 lab=m}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=PA2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l8_0 lab=A}
C {lab_pin.sym} 500 400 2 0 {name=l8_1 lab=VDD}
C {lab_pin.sym} 500 370 2 0 {name=l8_2 lab=VDD}
C {lab_pin.sym} 500 430 2 0 {name=l8_3 lab=m}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=PN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l9_0 lab=n}
C {lab_pin.sym} 740 400 2 0 {name=l9_1 lab=VDD}
C {lab_pin.sym} 740 370 2 0 {name=l9_2 lab=m}
C {lab_pin.sym} 740 430 2 0 {name=l9_3 lab=Y}
