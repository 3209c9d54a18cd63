v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=settle dir=inout}
L 4 -60 -40 -40 -40 {}
T {settle} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=settle_gh dir=inout}
L 4 -60 -20 -40 -20 {}
T {settle_gh} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=settle_late dir=inout}
L 4 -60 0 -40 0 {}
T {settle_late} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vdd dir=inout}
L 4 -60 20 -40 20 {}
T {vdd} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
L 4 -60 40 -40 40 {}
T {vss} -35 34 0 0 0.15 0.15 {}
P 4 5 -40 -60 40 -60 40 60 -40 60 -40 -60 {}
T {@symname} -35 -80 0 0 0.2 0.2 {}
T {@name} -35 65 0 0 0.2 0.2 {}
