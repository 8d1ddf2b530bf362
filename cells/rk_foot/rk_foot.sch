v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_foot: evaluation footer of a line: NMOS Req footer, joins the line's pull-down node VG to VSS while REQ=1.
One per line, at the foot of every cell's stack: REQ arrives last of all, but one shared footer costs one
device per line instead of one per cell, and the cells' own latest signal (RWL, WL, SL/SLB) shields VG from
the precharged line.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=REQ}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VG}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NF
l=0.45u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=REQ}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=VG}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
