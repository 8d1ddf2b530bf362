v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N0
l=0.45u
w=0.6u
