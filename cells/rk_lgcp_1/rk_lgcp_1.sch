v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_lgcp_1: clock gate. Latch transparent while CLK=0: GATE -> clocked inverter -> X -> inverter -> Q, Q -> clocked inverter (on while CLK=1, data devices L=0.9) -> X; GCLK = CLK and Q by nand2 + inverter. N 0.45, P 0.6} 0 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=GATE}
C {opin.sym} -200 80 0 0 {name=p3 lab=GCLK}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NC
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
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PC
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
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NID
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=GATE}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=s1}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=NIC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=CN}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VSS}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=X}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=PID
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 200 0 0 {name=l4_0 lab=GATE}
C {lab_pin.sym} 980 200 2 0 {name=l4_1 lab=VDD}
C {lab_pin.sym} 980 170 2 0 {name=l4_2 lab=VDD}
C {lab_pin.sym} 980 230 2 0 {name=l4_3 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=PIC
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
C {lab_pin.sym} 1220 230 2 0 {name=l5_3 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NFC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l6_0 lab=CLK}
C {lab_pin.sym} 20 400 2 0 {name=l6_1 lab=VSS}
C {lab_pin.sym} 20 370 2 0 {name=l6_2 lab=X}
C {lab_pin.sym} 20 430 2 0 {name=l6_3 lab=s3}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 400 0 0 {name=NFQ
l=0.9u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l7_0 lab=Q}
C {lab_pin.sym} 260 400 2 0 {name=l7_1 lab=VSS}
C {lab_pin.sym} 260 370 2 0 {name=l7_2 lab=s3}
C {lab_pin.sym} 260 430 2 0 {name=l7_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=PFC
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
C {lab_pin.sym} 500 430 2 0 {name=l8_3 lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 400 0 0 {name=PFQ
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l9_0 lab=Q}
C {lab_pin.sym} 740 400 2 0 {name=l9_1 lab=VDD}
C {lab_pin.sym} 740 370 2 0 {name=l9_2 lab=VDD}
C {lab_pin.sym} 740 430 2 0 {name=l9_3 lab=s4}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=NQ
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 400 0 0 {name=l10_0 lab=X}
C {lab_pin.sym} 980 400 2 0 {name=l10_1 lab=VSS}
C {lab_pin.sym} 980 370 2 0 {name=l10_2 lab=Q}
C {lab_pin.sym} 980 430 2 0 {name=l10_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=PQ
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 400 0 0 {name=l11_0 lab=X}
C {lab_pin.sym} 1220 400 2 0 {name=l11_1 lab=VDD}
C {lab_pin.sym} 1220 370 2 0 {name=l11_2 lab=VDD}
C {lab_pin.sym} 1220 430 2 0 {name=l11_3 lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=NAQ
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l12_0 lab=Q}
C {lab_pin.sym} 20 600 2 0 {name=l12_1 lab=VSS}
C {lab_pin.sym} 20 570 2 0 {name=l12_2 lab=nn}
C {lab_pin.sym} 20 630 2 0 {name=l12_3 lab=s5}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=NAC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l13_0 lab=CLK}
C {lab_pin.sym} 260 600 2 0 {name=l13_1 lab=VSS}
C {lab_pin.sym} 260 570 2 0 {name=l13_2 lab=s5}
C {lab_pin.sym} 260 630 2 0 {name=l13_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=PAQ
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 600 0 0 {name=l14_0 lab=Q}
C {lab_pin.sym} 500 600 2 0 {name=l14_1 lab=VDD}
C {lab_pin.sym} 500 570 2 0 {name=l14_2 lab=VDD}
C {lab_pin.sym} 500 630 2 0 {name=l14_3 lab=nn}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 600 0 0 {name=PAC
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 600 0 0 {name=l15_0 lab=CLK}
C {lab_pin.sym} 740 600 2 0 {name=l15_1 lab=VDD}
C {lab_pin.sym} 740 570 2 0 {name=l15_2 lab=VDD}
C {lab_pin.sym} 740 630 2 0 {name=l15_3 lab=nn}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=NO
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 600 0 0 {name=l16_0 lab=nn}
C {lab_pin.sym} 980 600 2 0 {name=l16_1 lab=VSS}
C {lab_pin.sym} 980 570 2 0 {name=l16_2 lab=GCLK}
C {lab_pin.sym} 980 630 2 0 {name=l16_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=PO
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l17_0 lab=nn}
C {lab_pin.sym} 1220 600 2 0 {name=l17_1 lab=VDD}
C {lab_pin.sym} 1220 570 2 0 {name=l17_2 lab=VDD}
C {lab_pin.sym} 1220 630 2 0 {name=l17_3 lab=GCLK}
