v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=b0 dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=b1 dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=b2 dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=b3 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=b4 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=outp dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=outn dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
P 4 5 -60 0 60 0 60 120 -60 120 -60 0 {}
L 4 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {b0} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {b1} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {b2} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {b3} -55 94 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
T {b4} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {outp} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {outn} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {vdd} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
T {@name} -60 -20 0 0 0.2 0.2 {}
T {trim_dac} -60 125 0 0 0.2 0.2 {}
