v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_rdport: register-file read port: pulls the precharged read bitline RBL to the footer node VG when RWL=1 and
Q=1. Order: RWL next to RBL (latest per-cell signal: the word line changes every access, Q is static since the
last write; unselected cells keep their inner node off the bitline, so precharge charges only 16 drains).
Evaluation is gated by the column footer rk_foot (NMOS, REQ) on VG, shared by every cell of the bitline;
single-rail: completion is not detected per bit (bundled with REQ).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=RWL}
C {ipin.sym} -200 40 0 0 {name=p2 lab=Q}
C {iopin.sym} -200 80 0 0 {name=p3 lab=RBL}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NR
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=RWL}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=RBL}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=m}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=NQ
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=Q}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VSS}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=m}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=VG}
