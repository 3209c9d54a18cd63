v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 70 60 70 {}
L 4 -60 -50 -60 70 {}
L 4 60 -50 60 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=gate dir=inout}
L 4 -80 -30 -60 -30 {}
T {gate} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=node dir=inout}
L 4 -80 -10 -60 -10 {}
T {node} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=hold dir=inout}
L 4 -80 10 -60 10 {}
T {hold} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=settle dir=inout}
L 4 -80 30 -60 30 {}
T {settle} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=settle_gate dir=inout}
L 4 -80 50 -60 50 {}
T {settle_gate} -55 44 0 0 0.15 0.15 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {@symname} -20 75 0 0 0.2 0.2 {}
