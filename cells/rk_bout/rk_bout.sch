v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_bout: output stage of a precharged line: Y = not BL (Y=1 when the line was discharged); Y also drives the
keeper rk_keep.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=BL}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NB
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=BL}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=Y}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PB
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=BL}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=Y}
