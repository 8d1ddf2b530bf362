v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 90 {}
T {@symname} -50 100 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=CLK dir=in}
T {CLK} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=D dir=in}
T {D} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=RESET_B dir=in}
T {RESET_B} -55 44 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=Q dir=out}
T {Q} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=Q_N dir=out}
T {Q_N} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=VDD dir=inout}
T {VDD} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {VSS} 55 64 0 1 0.2 0.2 {}
