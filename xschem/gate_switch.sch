v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=gate}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=node}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=hold}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=settle}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=settle_gate}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=ln1 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=ln2 lab=settle_gate}
C {lab_pin.sym} 20 30 0 0 {name=ln3 lab=hold}
C {lab_pin.sym} 20 0 0 0 {name=ln4 lab=hold}
T {gate side, body on the hold node: its one junction on the gate faces the hold node, and its p-well's junction to the deep nwell loads the hold node, not the gate; on its own phase, which opens before MB and MC} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=ln5 lab=hold}
C {lab_pin.sym} 280 0 0 0 {name=ln6 lab=settle}
C {lab_pin.sym} 320 30 0 0 {name=ln7 lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=ln8 lab=hold}
T {body on the hold node: mid floats and peak-detects the node, and its leakage goes into the driven hold node} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=ln9 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=ln10 lab=settle}
C {lab_pin.sym} 620 30 0 0 {name=ln11 lab=node}
C {lab_pin.sym} 620 0 0 0 {name=ln12 lab=node}
T {body on the node; each body in its own p-well in a deep n-well} 560 50 0 0 0.2 0.2 {}
