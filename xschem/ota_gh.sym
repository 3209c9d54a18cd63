v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 130 60 130 {}
L 4 -60 -110 -60 130 {}
L 4 60 -110 60 130 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=inp dir=inout}
L 4 -80 -90 -60 -90 {}
T {inp} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inn dir=inout}
L 4 -80 -70 -60 -70 {}
T {inn} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=out dir=inout}
L 4 -80 -50 -60 -50 {}
T {out} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ibias dir=inout}
L 4 -80 -30 -60 -30 {}
T {ibias} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=settle dir=inout}
L 4 -80 -10 -60 -10 {}
T {settle} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=trimp dir=inout}
L 4 -80 10 -60 10 {}
T {trimp} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=trimn dir=inout}
L 4 -80 30 -60 30 {}
T {trimn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=inout}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vdd dir=inout}
L 4 -80 70 -60 70 {}
T {vdd} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vss dir=inout}
L 4 -80 90 -60 90 {}
T {vss} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=settle_gate dir=inout}
L 4 -80 110 -60 110 {}
T {settle_gate} -55 104 0 0 0.15 0.15 {}
T {@name} -60 -130 0 0 0.2 0.2 {}
T {@symname} -20 135 0 0 0.2 0.2 {}
