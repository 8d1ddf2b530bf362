v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_prech: precharge of a line (read bitline, ROM bitline, match line): PMOS pulls BL to VDD while REQ=0 (REQ-
driven precharge).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=REQ}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=PP
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=REQ}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=VDD}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=BL}
