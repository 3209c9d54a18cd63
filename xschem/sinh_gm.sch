v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=10 nf=1 mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, ten mirror units} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=20 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sink_foot}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {vp sink, one unit} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=20 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=source_foot}
C {lab_pin.sym} -20 400 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {feeds the vn source, matched to M2} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=4 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 280 200 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=sink_foot}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {cascode from ibias, holds M2 and M3 at the same drain voltage} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5 L=4 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 280 400 0 1 {name=l18 lab=ibias}
C {lab_pin.sym} 320 430 0 0 {name=l19 lab=source_foot}
C {lab_pin.sym} 320 400 0 0 {name=l20 lab=vss}
T {cascode} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=20 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=mirror_foot}
C {lab_pin.sym} 580 0 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {pfet mirror input} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M7 L=20 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l25 lab=vn_foot}
C {lab_pin.sym} 580 200 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 620 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
T {pfet mirror output} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M8 L=4 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 580 400 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 620 370 0 0 {name=l31 lab=mirror_foot}
C {lab_pin.sym} 620 400 0 0 {name=l32 lab=vdd}
T {self-biased cascode, 50x the density of M6, about 0.15 V on M6 and M7} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M9 L=4 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l33 lab=vn}
C {lab_pin.sym} 580 600 0 1 {name=l34 lab=mirror}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=vn_foot}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=vdd}
T {cascode into vn} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 L=8 W=20 nf=1 mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 880 0 0 1 {name=l38 lab=vn}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
T {nfet replica, 15 sinh units} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M11 L=0.5 W=200 nf=1 mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=vp}
C {lab_pin.sym} 880 200 0 1 {name=l42 lab=vp}
C {lab_pin.sym} 920 170 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vref}
T {pfet replica, 25 sinh units, shares the nwell on vref} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M12 L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l46 lab=vn}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=vout}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vss}
T {sinh nfet, W/L 2.5 keeps vn below vdd at ss} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M13 L=0.5 W=200 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1180 200 0 1 {name=l50 lab=vp}
C {lab_pin.sym} 1220 170 0 0 {name=l51 lab=vout}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vref}
T {sinh pfet, W/L 400 at L 0.5: at this density its source slope follows the nfet's from 0 C to 70 C} 1260 180 0 0 0.2 0.2 {}
T {2 nA in each replica; at 15:25 the pfet half carries 0.60 of the nfet half, which sets the zero-current point 6 to 9 mV above vref, so that the null of HD2 at 0.5 Vpp, which the halves' unequal source slopes move below the zero-current point, sits near vref} -400 300 0 0 0.25 0.25 {}
