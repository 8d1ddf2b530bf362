v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_cam: CAM match cell: a latch written like rk_lbit (Q, X = not Q) and a compare that pulls the precharged
match line ML to the footer node VG on a mismatch: (SL and not Q) or (SLB and Q). Search data is dual-rail
(SL, SLB both 0 = no search, so nothing discharges while ML precharges); SL/SLB sit next to ML: they arrive
last (the stored bit is static). Footer: the line's rk_foot (NMOS, REQ) on VG. ML is single-rail: a match is
the absence of a discharge, so completion is not detected per line (bundled with REQ). static latch, no
precharged node: WE inverter (WB), clocked inverter D -> X while WE=1, inverter X -> Q, clocked inverter Q ->
X while WE=0 (holds with WE low, no ratioed fight). WE is next to X in both clocked inverters: it is the
latest signal of a write.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=WE}
C {ipin.sym} -200 80 0 0 {name=p3 lab=SL}
C {ipin.sym} -200 120 0 0 {name=p4 lab=SLB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ML}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VG}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NWE
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=WE}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=WB}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PWE
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=WE}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=WB}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NI1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=D}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=na}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=NI2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=WE}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VSS}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=X}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=na}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PI1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=D}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VDD}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=pb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PI2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 200 0 0 {name=l5_0 lab=WB}
C {lab_pin.sym} 1220 200 2 0 {name=l5_1 lab=VDD}
C {lab_pin.sym} 1220 170 2 0 {name=l5_2 lab=pb}
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NF1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l6_0 lab=WB}
C {lab_pin.sym} 20 400 2 0 {name=l6_1 lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l6_2 lab=X}
C {lab_pin.sym} 20 430 2 0 {name=l6_3 lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=NF2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l7_0 lab=Q}
C {lab_pin.sym} 260 400 2 0 {name=l7_1 lab=VSS}
C {lab_pin.sym} 260 370 2 0 {name=l7_2 lab=nc}
C {lab_pin.sym} 260 430 2 0 {name=l7_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=PF1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 0 {name=l8_0 lab=WE}
C {lab_pin.sym} 500 400 2 0 {name=l8_1 lab=VDD}
C {lab_pin.sym} 500 370 2 0 {name=l8_2 lab=pd}
C {lab_pin.sym} 500 430 2 0 {name=l8_3 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=PF2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l9_0 lab=Q}
C {lab_pin.sym} 740 400 2 0 {name=l9_1 lab=VDD}
C {lab_pin.sym} 740 370 2 0 {name=l9_2 lab=VDD}
C {lab_pin.sym} 740 430 2 0 {name=l9_3 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=NO
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 400 0 0 {name=l10_0 lab=X}
C {lab_pin.sym} 980 400 2 0 {name=l10_1 lab=VSS}
C {lab_pin.sym} 980 370 2 0 {name=l10_2 lab=Q}
C {lab_pin.sym} 980 430 2 0 {name=l10_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=PO
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l11_0 lab=X}
C {lab_pin.sym} 1220 400 2 0 {name=l11_1 lab=VDD}
C {lab_pin.sym} 1220 370 2 0 {name=l11_2 lab=VDD}
C {lab_pin.sym} 1220 430 2 0 {name=l11_3 lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=NS1
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l12_0 lab=SL}
C {lab_pin.sym} 20 600 2 0 {name=l12_1 lab=VSS}
C {lab_pin.sym} 20 570 2 0 {name=l12_2 lab=ML}
C {lab_pin.sym} 20 630 2 0 {name=l12_3 lab=m1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=NS2
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l13_0 lab=X}
C {lab_pin.sym} 260 600 2 0 {name=l13_1 lab=VSS}
C {lab_pin.sym} 260 570 2 0 {name=l13_2 lab=m1}
C {lab_pin.sym} 260 630 2 0 {name=l13_3 lab=VG}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=NS3
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l14_0 lab=SLB}
C {lab_pin.sym} 500 600 2 0 {name=l14_1 lab=VSS}
C {lab_pin.sym} 500 570 2 0 {name=l14_2 lab=ML}
C {lab_pin.sym} 500 630 2 0 {name=l14_3 lab=m2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=NS4
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l15_0 lab=Q}
C {lab_pin.sym} 740 600 2 0 {name=l15_1 lab=VSS}
C {lab_pin.sym} 740 570 2 0 {name=l15_2 lab=m2}
C {lab_pin.sym} 740 630 2 0 {name=l15_3 lab=VG}
