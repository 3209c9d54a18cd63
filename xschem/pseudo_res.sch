v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=b}
T {each pfet in its own nwell, gate and drain on mid} -40 60 0 0 0.2 0.2 {}
