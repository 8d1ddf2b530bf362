v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_nor3_1: Y = !(A | B | C). N parallel (0.6/0.45), P stack VDD-A-B-C-Y (0.9/0.45)} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=C}
C {opin.sym} -200 120 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NA
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=Y}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=NB
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=B}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VSS}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=Y}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=C}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=Y}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PA
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=A}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VDD}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=VDD}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PB
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=B}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VDD}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=s1}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PC
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l5_0 lab=C}
C {lab_pin.sym} 1220 200 2 0 {name=l5_1 lab=VDD}
C {lab_pin.sym} 1220 170 2 0 {name=l5_2 lab=s2}
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=Y}
