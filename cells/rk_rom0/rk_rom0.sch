v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rk_rom0: ROM cell storing 0: the same transistor as rk_rom1 (same WL load, same footprint) with its drain on
VG, so BL is never pulled down; BL passes through as a pin.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=WL}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NW
l=0.45u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l0_0 lab=WL}
C {lab_pin.sym} 20 200 2 0 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 170 2 0 {name=l0_2 lab=VG}
C {lab_pin.sym} 20 230 2 0 {name=l0_3 lab=VG}
