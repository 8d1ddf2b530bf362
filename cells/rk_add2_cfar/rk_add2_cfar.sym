v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
T {@symname} -50 160 0 0 0.25 0.25 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a0 dir=in}
T {a0} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b0 dir=in}
T {b0} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=a1 dir=in}
T {a1} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=b1 dir=in}
T {b1} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ci_t dir=in}
T {ci_t} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ci_f dir=in}
T {ci_f} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=Req dir=in}
T {Req} -55 124 0 0 0.2 0.2 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=s0 dir=out}
T {s0} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=s1 dir=out}
T {s1} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=co_t dir=out}
T {co_t} 55 44 0 1 0.2 0.2 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=co_f dir=out}
T {co_f} 55 64 0 1 0.2 0.2 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=VDD dir=inout}
T {VDD} 55 84 0 1 0.2 0.2 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=VSS dir=inout}
T {VSS} 55 104 0 1 0.2 0.2 {}
