v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inp dir=inout}
L 4 -80 -80 -60 -80 {}
T {inp} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inn dir=inout}
L 4 -80 -60 -60 -60 {}
T {inn} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=out dir=inout}
L 4 -80 -40 -60 -40 {}
T {out} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=inout}
L 4 -80 -20 -60 -20 {}
T {ibias} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=settle dir=inout}
L 4 -80 0 -60 0 {}
T {settle} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trimp dir=inout}
L 4 -80 20 -60 20 {}
T {trimp} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trimn dir=inout}
L 4 -80 40 -60 40 {}
T {trimn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
T {@symname} -20 105 0 0 0.2 0.2 {}
