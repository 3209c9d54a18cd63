v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=ln13 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=ln14 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=ln15 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=ln16 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=ln17 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=ln18 lab=mid}
C {lab_pin.sym} 220 30 0 0 {name=ln19 lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=ln20 lab=b}
T {each pfet in its own nwell, gate and drain on mid; W 8 for eight times the junction area of the unit cell} -40 60 0 0 0.2 0.2 {}
