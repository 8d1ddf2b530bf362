v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_sighold: bus keeper on SH. SH -> inverter (L 0.45) -> x; x -> keeper inverter (L 1.0, weak so a driver overturns it, and low leakage) -> SH. N 0.45, P 0.6} 0 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=SH}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NI
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=SH}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=x}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 200 0 0 {name=PI
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l1_0 lab=SH}
C {lab_pin.sym} 260 200 2 0 {name=l1_1 lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l1_2 lab=VDD}
C {lab_pin.sym} 260 230 2 0 {name=l1_3 lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=NK
l=1.0u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 200 0 0 {name=l2_0 lab=x}
C {lab_pin.sym} 500 200 2 0 {name=l2_1 lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l2_2 lab=SH}
C {lab_pin.sym} 500 230 2 0 {name=l2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=PK
l=1.0u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 200 0 0 {name=l3_0 lab=x}
C {lab_pin.sym} 740 200 2 0 {name=l3_1 lab=VDD}
C {lab_pin.sym} 740 170 2 0 {name=l3_2 lab=VDD}
C {lab_pin.sym} 740 230 2 0 {name=l3_3 lab=SH}
