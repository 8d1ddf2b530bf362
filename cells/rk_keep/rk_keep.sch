v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_keep: keeper on a precharged line: two PMOS in series, L = 0.9 um each (weak), hold BL at VDD while the output stage Y is 0;
sized in reports/memory.md (leakage of 16 cells at ff 125 C against contention with one pull-down).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=Y}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=PK1
l=0.9u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=Y}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=k}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PK2
l=0.9u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=Y}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=k}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=BL}
