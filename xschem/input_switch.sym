v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vin dir=inout}
L 4 -60 -50 -40 -50 {}
T {vin} -35 -56 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vref dir=inout}
L 4 -60 -30 -40 -30 {}
T {vref} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=settle dir=inout}
L 4 -60 -10 -40 -10 {}
T {settle} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=plate dir=inout}
L 4 -60 10 -40 10 {}
T {plate} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vdd dir=inout}
L 4 -60 30 -40 30 {}
T {vdd} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vss dir=inout}
L 4 -60 50 -40 50 {}
T {vss} -35 44 0 0 0.15 0.15 {}
P 4 5 -40 -70 40 -70 40 70 -40 70 -40 -70 {}
T {@symname} -35 -90 0 0 0.2 0.2 {}
T {@name} -35 75 0 0 0.2 0.2 {}
