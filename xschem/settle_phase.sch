v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=settle}
C {iopin.sym} -400 40 0 0 {name=p2 lab=settle_gh}
C {iopin.sym} -400 80 0 0 {name=p3 lab=settle_late}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=early_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=settle}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {first inverter: long channel, so a slow settle edge draws little crowbar current} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=early_n}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=settle}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=settle_gh}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=early_n}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {early phase: G_H's gate-side switches, a few fF} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l13 lab=settle_gh}
C {lab_pin.sym} 280 200 0 1 {name=l14 lab=early_n}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=late_n}
C {lab_pin.sym} 580 0 0 1 {name=l18 lab=settle_gh}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
T {switches only once settle_gh has crossed mid-supply, where the early switches are already off} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M6 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=late_n}
C {lab_pin.sym} 580 200 0 1 {name=l22 lab=settle_gh}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=settle_late}
C {lab_pin.sym} 880 0 0 1 {name=l26 lab=late_n}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
T {late phase: every other gate switch, G_L's holds and the input switch, about 0.1 pF} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l29 lab=settle_late}
C {lab_pin.sym} 880 200 0 1 {name=l30 lab=late_n}
C {lab_pin.sym} 920 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
C {capa.sym} 0 450 0 0 {name=CE m=1 value=2f}
C {lab_pin.sym} 0 420 0 0 {name=lc0a lab=early_n}
C {lab_pin.sym} 0 480 0 0 {name=lc0b lab=vss}
C {capa.sym} 300 450 0 0 {name=CG m=1 value=20f}
C {lab_pin.sym} 300 420 0 0 {name=lc1a lab=settle_gh}
C {lab_pin.sym} 300 480 0 0 {name=lc1b lab=vss}
C {capa.sym} 600 450 0 0 {name=CL m=1 value=2f}
C {lab_pin.sym} 600 420 0 0 {name=lc2a lab=late_n}
C {lab_pin.sym} 600 480 0 0 {name=lc2b lab=vss}
C {capa.sym} 900 450 0 0 {name=CS m=1 value=50f}
C {lab_pin.sym} 900 420 0 0 {name=lc3a lab=settle_late}
C {lab_pin.sym} 900 480 0 0 {name=lc3b lab=vss}
T {estimated wiring: settle_gh runs to G_H's two switches, settle_late across the core to every other switch and to the input switch} 0 520 0 0 0.2 0.2 {}
T {Without these loads the inverter nodes carry only a few fF of gate capacitance, and KLU then stalls the transient at ns steps after the release.} 0 550 0 0 0.2 0.2 {}
