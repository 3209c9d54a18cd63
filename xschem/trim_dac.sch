v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=b1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b3}
C {iopin.sym} -400 200 0 0 {name=p6 lab=b4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {ibias diode: 31 units, so one unit carries ibias/31} 0 -260 0 0 0 0.25 0.25 {}
T {unit W1 L16: long for a small drain-voltage error, 16 um2 for about 3% sigma a unit} 0 -220 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MD0 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -70 2 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -100 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MD1 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 2 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 -70 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 -100 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MD2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 2 0 {name=l9 lab=ibias}
C {lab_pin.sym} 620 -70 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 620 -100 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MD3 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 2 0 {name=l13 lab=ibias}
C {lab_pin.sym} 920 -70 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 -100 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 920 -100 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MD4 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l17 lab=ibias}
C {lab_pin.sym} 1220 -70 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1220 -100 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MD5 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 2 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1520 -70 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1520 -100 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MD6 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 2 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1820 -70 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1820 -100 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MD7 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 2 0 {name=l29 lab=ibias}
C {lab_pin.sym} 2120 -70 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 -100 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 2120 -100 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MD8 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l33 lab=ibias}
C {lab_pin.sym} 20 130 2 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 100 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MD9 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 2 0 {name=l37 lab=ibias}
C {lab_pin.sym} 320 130 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 320 100 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD10 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l41 lab=ibias}
C {lab_pin.sym} 620 130 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 620 100 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MD11 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 2 0 {name=l45 lab=ibias}
C {lab_pin.sym} 920 130 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 920 100 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MD12 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 2 0 {name=l49 lab=ibias}
C {lab_pin.sym} 1220 130 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 1220 100 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MD13 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 2 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1520 130 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l55 lab=ibias}
C {lab_pin.sym} 1520 100 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MD14 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 2 0 {name=l57 lab=ibias}
C {lab_pin.sym} 1820 130 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 1820 100 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MD15 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 2 0 {name=l61 lab=ibias}
C {lab_pin.sym} 2120 130 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 2120 100 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MD16 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l65 lab=ibias}
C {lab_pin.sym} 20 330 2 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 20 300 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MD17 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 2 0 {name=l69 lab=ibias}
C {lab_pin.sym} 320 330 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 320 300 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MD18 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l73 lab=ibias}
C {lab_pin.sym} 620 330 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l75 lab=ibias}
C {lab_pin.sym} 620 300 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MD19 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 2 0 {name=l77 lab=ibias}
C {lab_pin.sym} 920 330 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l79 lab=ibias}
C {lab_pin.sym} 920 300 2 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MD20 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l81 lab=ibias}
C {lab_pin.sym} 1220 330 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l83 lab=ibias}
C {lab_pin.sym} 1220 300 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MD21 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l85 lab=ibias}
C {lab_pin.sym} 1520 330 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 1520 300 2 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MD22 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l89 lab=ibias}
C {lab_pin.sym} 1820 330 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} 1820 300 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MD23 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l93 lab=ibias}
C {lab_pin.sym} 2120 330 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 2080 300 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 2120 300 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MD24 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l97 lab=ibias}
C {lab_pin.sym} 20 530 2 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} 20 500 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MD25 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 2 0 {name=l101 lab=ibias}
C {lab_pin.sym} 320 530 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} 320 500 2 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MD26 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 2 0 {name=l105 lab=ibias}
C {lab_pin.sym} 620 530 2 0 {name=l106 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l107 lab=ibias}
C {lab_pin.sym} 620 500 2 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MD27 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 2 0 {name=l109 lab=ibias}
C {lab_pin.sym} 920 530 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 920 500 2 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MD28 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 2 0 {name=l113 lab=ibias}
C {lab_pin.sym} 1220 530 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l115 lab=ibias}
C {lab_pin.sym} 1220 500 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MD29 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 2 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1520 530 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 1520 500 2 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MD30 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 2 0 {name=l121 lab=ibias}
C {lab_pin.sym} 1820 530 2 0 {name=l122 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l123 lab=ibias}
C {lab_pin.sym} 1820 500 2 0 {name=l124 lab=vss}
T {b0: 1 unit(s), each a separate instance for its own mismatch} 0 740 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MU0 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l125 lab=tail0}
C {lab_pin.sym} 20 930 2 0 {name=l126 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 20 900 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=MP0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 870 2 0 {name=l129 lab=outp}
C {lab_pin.sym} 2720 930 2 0 {name=l130 lab=tail0}
C {lab_pin.sym} 2680 900 0 0 {name=l131 lab=b0}
C {lab_pin.sym} 2720 900 2 0 {name=l132 lab=vss}
T {steers to outp when the bit is 1} 2790 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 900 0 0 {name=MN0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 870 2 0 {name=l133 lab=outn}
C {lab_pin.sym} 3120 930 2 0 {name=l134 lab=tail0}
C {lab_pin.sym} 3080 900 0 0 {name=l135 lab=bn0}
C {lab_pin.sym} 3120 900 2 0 {name=l136 lab=vss}
T {steers to outn when the bit is 0} 3190 880 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 840 0 0 {name=MIP0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 810 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3620 870 2 0 {name=l138 lab=bn0}
C {lab_pin.sym} 3580 840 0 0 {name=l139 lab=b0}
C {lab_pin.sym} 3620 840 2 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 970 2 0 {name=l141 lab=bn0}
C {lab_pin.sym} 3620 1030 2 0 {name=l142 lab=vss}
C {lab_pin.sym} 3580 1000 0 0 {name=l143 lab=b0}
C {lab_pin.sym} 3620 1000 2 0 {name=l144 lab=vss}
T {inverter for the complement, L 0.5 for low leakage} 3690 980 0 0 0 0.2 0.2 {}
T {b1: 2 unit(s), each a separate instance for its own mismatch} 0 1340 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MU1 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 2 0 {name=l145 lab=tail1}
C {lab_pin.sym} 20 1530 2 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 20 1500 2 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MU2 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 2 0 {name=l149 lab=tail1}
C {lab_pin.sym} 320 1530 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 280 1500 0 0 {name=l151 lab=ibias}
C {lab_pin.sym} 320 1500 2 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1470 2 0 {name=l153 lab=outp}
C {lab_pin.sym} 2720 1530 2 0 {name=l154 lab=tail1}
C {lab_pin.sym} 2680 1500 0 0 {name=l155 lab=b1}
C {lab_pin.sym} 2720 1500 2 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1500 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1470 2 0 {name=l157 lab=outn}
C {lab_pin.sym} 3120 1530 2 0 {name=l158 lab=tail1}
C {lab_pin.sym} 3080 1500 0 0 {name=l159 lab=bn1}
C {lab_pin.sym} 3120 1500 2 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1440 0 0 {name=MIP1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1410 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} 3620 1470 2 0 {name=l162 lab=bn1}
C {lab_pin.sym} 3580 1440 0 0 {name=l163 lab=b1}
C {lab_pin.sym} 3620 1440 2 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1600 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1570 2 0 {name=l165 lab=bn1}
C {lab_pin.sym} 3620 1630 2 0 {name=l166 lab=vss}
C {lab_pin.sym} 3580 1600 0 0 {name=l167 lab=b1}
C {lab_pin.sym} 3620 1600 2 0 {name=l168 lab=vss}
T {b2: 4 unit(s), each a separate instance for its own mismatch} 0 1940 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MU3 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 2 0 {name=l169 lab=tail2}
C {lab_pin.sym} 20 2130 2 0 {name=l170 lab=vss}
C {lab_pin.sym} -20 2100 0 0 {name=l171 lab=ibias}
C {lab_pin.sym} 20 2100 2 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MU4 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 2 0 {name=l173 lab=tail2}
C {lab_pin.sym} 320 2130 2 0 {name=l174 lab=vss}
C {lab_pin.sym} 280 2100 0 0 {name=l175 lab=ibias}
C {lab_pin.sym} 320 2100 2 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MU5 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 2 0 {name=l177 lab=tail2}
C {lab_pin.sym} 620 2130 2 0 {name=l178 lab=vss}
C {lab_pin.sym} 580 2100 0 0 {name=l179 lab=ibias}
C {lab_pin.sym} 620 2100 2 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MU6 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 2 0 {name=l181 lab=tail2}
C {lab_pin.sym} 920 2130 2 0 {name=l182 lab=vss}
C {lab_pin.sym} 880 2100 0 0 {name=l183 lab=ibias}
C {lab_pin.sym} 920 2100 2 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2100 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2070 2 0 {name=l185 lab=outp}
C {lab_pin.sym} 2720 2130 2 0 {name=l186 lab=tail2}
C {lab_pin.sym} 2680 2100 0 0 {name=l187 lab=b2}
C {lab_pin.sym} 2720 2100 2 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2100 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 2070 2 0 {name=l189 lab=outn}
C {lab_pin.sym} 3120 2130 2 0 {name=l190 lab=tail2}
C {lab_pin.sym} 3080 2100 0 0 {name=l191 lab=bn2}
C {lab_pin.sym} 3120 2100 2 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2040 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2010 2 0 {name=l193 lab=vdd}
C {lab_pin.sym} 3620 2070 2 0 {name=l194 lab=bn2}
C {lab_pin.sym} 3580 2040 0 0 {name=l195 lab=b2}
C {lab_pin.sym} 3620 2040 2 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2200 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2170 2 0 {name=l197 lab=bn2}
C {lab_pin.sym} 3620 2230 2 0 {name=l198 lab=vss}
C {lab_pin.sym} 3580 2200 0 0 {name=l199 lab=b2}
C {lab_pin.sym} 3620 2200 2 0 {name=l200 lab=vss}
T {b3: 8 unit(s), each a separate instance for its own mismatch} 0 2540 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MU7 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 2 0 {name=l201 lab=tail3}
C {lab_pin.sym} 20 2730 2 0 {name=l202 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l203 lab=ibias}
C {lab_pin.sym} 20 2700 2 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2700 0 0 {name=MU8 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2670 2 0 {name=l205 lab=tail3}
C {lab_pin.sym} 320 2730 2 0 {name=l206 lab=vss}
C {lab_pin.sym} 280 2700 0 0 {name=l207 lab=ibias}
C {lab_pin.sym} 320 2700 2 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MU9 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 2 0 {name=l209 lab=tail3}
C {lab_pin.sym} 620 2730 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 580 2700 0 0 {name=l211 lab=ibias}
C {lab_pin.sym} 620 2700 2 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MU10 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2670 2 0 {name=l213 lab=tail3}
C {lab_pin.sym} 920 2730 2 0 {name=l214 lab=vss}
C {lab_pin.sym} 880 2700 0 0 {name=l215 lab=ibias}
C {lab_pin.sym} 920 2700 2 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MU11 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2670 2 0 {name=l217 lab=tail3}
C {lab_pin.sym} 1220 2730 2 0 {name=l218 lab=vss}
C {lab_pin.sym} 1180 2700 0 0 {name=l219 lab=ibias}
C {lab_pin.sym} 1220 2700 2 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=MU12 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2670 2 0 {name=l221 lab=tail3}
C {lab_pin.sym} 1520 2730 2 0 {name=l222 lab=vss}
C {lab_pin.sym} 1480 2700 0 0 {name=l223 lab=ibias}
C {lab_pin.sym} 1520 2700 2 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MU13 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2670 2 0 {name=l225 lab=tail3}
C {lab_pin.sym} 1820 2730 2 0 {name=l226 lab=vss}
C {lab_pin.sym} 1780 2700 0 0 {name=l227 lab=ibias}
C {lab_pin.sym} 1820 2700 2 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2700 0 0 {name=MU14 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2670 2 0 {name=l229 lab=tail3}
C {lab_pin.sym} 2120 2730 2 0 {name=l230 lab=vss}
C {lab_pin.sym} 2080 2700 0 0 {name=l231 lab=ibias}
C {lab_pin.sym} 2120 2700 2 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2700 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2670 2 0 {name=l233 lab=outp}
C {lab_pin.sym} 2720 2730 2 0 {name=l234 lab=tail3}
C {lab_pin.sym} 2680 2700 0 0 {name=l235 lab=b3}
C {lab_pin.sym} 2720 2700 2 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2700 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 2670 2 0 {name=l237 lab=outn}
C {lab_pin.sym} 3120 2730 2 0 {name=l238 lab=tail3}
C {lab_pin.sym} 3080 2700 0 0 {name=l239 lab=bn3}
C {lab_pin.sym} 3120 2700 2 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2640 0 0 {name=MIP3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2610 2 0 {name=l241 lab=vdd}
C {lab_pin.sym} 3620 2670 2 0 {name=l242 lab=bn3}
C {lab_pin.sym} 3580 2640 0 0 {name=l243 lab=b3}
C {lab_pin.sym} 3620 2640 2 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2800 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2770 2 0 {name=l245 lab=bn3}
C {lab_pin.sym} 3620 2830 2 0 {name=l246 lab=vss}
C {lab_pin.sym} 3580 2800 0 0 {name=l247 lab=b3}
C {lab_pin.sym} 3620 2800 2 0 {name=l248 lab=vss}
T {b4: 16 unit(s), each a separate instance for its own mismatch} 0 3140 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MU15 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 2 0 {name=l249 lab=tail4}
C {lab_pin.sym} 20 3330 2 0 {name=l250 lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l251 lab=ibias}
C {lab_pin.sym} 20 3300 2 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3300 0 0 {name=MU16 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3270 2 0 {name=l253 lab=tail4}
C {lab_pin.sym} 320 3330 2 0 {name=l254 lab=vss}
C {lab_pin.sym} 280 3300 0 0 {name=l255 lab=ibias}
C {lab_pin.sym} 320 3300 2 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=MU17 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3270 2 0 {name=l257 lab=tail4}
C {lab_pin.sym} 620 3330 2 0 {name=l258 lab=vss}
C {lab_pin.sym} 580 3300 0 0 {name=l259 lab=ibias}
C {lab_pin.sym} 620 3300 2 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3300 0 0 {name=MU18 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3270 2 0 {name=l261 lab=tail4}
C {lab_pin.sym} 920 3330 2 0 {name=l262 lab=vss}
C {lab_pin.sym} 880 3300 0 0 {name=l263 lab=ibias}
C {lab_pin.sym} 920 3300 2 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MU19 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 2 0 {name=l265 lab=tail4}
C {lab_pin.sym} 1220 3330 2 0 {name=l266 lab=vss}
C {lab_pin.sym} 1180 3300 0 0 {name=l267 lab=ibias}
C {lab_pin.sym} 1220 3300 2 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3300 0 0 {name=MU20 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3270 2 0 {name=l269 lab=tail4}
C {lab_pin.sym} 1520 3330 2 0 {name=l270 lab=vss}
C {lab_pin.sym} 1480 3300 0 0 {name=l271 lab=ibias}
C {lab_pin.sym} 1520 3300 2 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=MU21 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3270 2 0 {name=l273 lab=tail4}
C {lab_pin.sym} 1820 3330 2 0 {name=l274 lab=vss}
C {lab_pin.sym} 1780 3300 0 0 {name=l275 lab=ibias}
C {lab_pin.sym} 1820 3300 2 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3300 0 0 {name=MU22 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3270 2 0 {name=l277 lab=tail4}
C {lab_pin.sym} 2120 3330 2 0 {name=l278 lab=vss}
C {lab_pin.sym} 2080 3300 0 0 {name=l279 lab=ibias}
C {lab_pin.sym} 2120 3300 2 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MU23 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 2 0 {name=l281 lab=tail4}
C {lab_pin.sym} 20 3530 2 0 {name=l282 lab=vss}
C {lab_pin.sym} -20 3500 0 0 {name=l283 lab=ibias}
C {lab_pin.sym} 20 3500 2 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 3500 0 0 {name=MU24 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 2 0 {name=l285 lab=tail4}
C {lab_pin.sym} 320 3530 2 0 {name=l286 lab=vss}
C {lab_pin.sym} 280 3500 0 0 {name=l287 lab=ibias}
C {lab_pin.sym} 320 3500 2 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3500 0 0 {name=MU25 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3470 2 0 {name=l289 lab=tail4}
C {lab_pin.sym} 620 3530 2 0 {name=l290 lab=vss}
C {lab_pin.sym} 580 3500 0 0 {name=l291 lab=ibias}
C {lab_pin.sym} 620 3500 2 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3500 0 0 {name=MU26 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3470 2 0 {name=l293 lab=tail4}
C {lab_pin.sym} 920 3530 2 0 {name=l294 lab=vss}
C {lab_pin.sym} 880 3500 0 0 {name=l295 lab=ibias}
C {lab_pin.sym} 920 3500 2 0 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3500 0 0 {name=MU27 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3470 2 0 {name=l297 lab=tail4}
C {lab_pin.sym} 1220 3530 2 0 {name=l298 lab=vss}
C {lab_pin.sym} 1180 3500 0 0 {name=l299 lab=ibias}
C {lab_pin.sym} 1220 3500 2 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3500 0 0 {name=MU28 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3470 2 0 {name=l301 lab=tail4}
C {lab_pin.sym} 1520 3530 2 0 {name=l302 lab=vss}
C {lab_pin.sym} 1480 3500 0 0 {name=l303 lab=ibias}
C {lab_pin.sym} 1520 3500 2 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3500 0 0 {name=MU29 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3470 2 0 {name=l305 lab=tail4}
C {lab_pin.sym} 1820 3530 2 0 {name=l306 lab=vss}
C {lab_pin.sym} 1780 3500 0 0 {name=l307 lab=ibias}
C {lab_pin.sym} 1820 3500 2 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3500 0 0 {name=MU30 L=16 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3470 2 0 {name=l309 lab=tail4}
C {lab_pin.sym} 2120 3530 2 0 {name=l310 lab=vss}
C {lab_pin.sym} 2080 3500 0 0 {name=l311 lab=ibias}
C {lab_pin.sym} 2120 3500 2 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3300 0 0 {name=MP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 3270 2 0 {name=l313 lab=outp}
C {lab_pin.sym} 2720 3330 2 0 {name=l314 lab=tail4}
C {lab_pin.sym} 2680 3300 0 0 {name=l315 lab=b4}
C {lab_pin.sym} 2720 3300 2 0 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 3300 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 3270 2 0 {name=l317 lab=outn}
C {lab_pin.sym} 3120 3330 2 0 {name=l318 lab=tail4}
C {lab_pin.sym} 3080 3300 0 0 {name=l319 lab=bn4}
C {lab_pin.sym} 3120 3300 2 0 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 3240 0 0 {name=MIP4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3210 2 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3620 3270 2 0 {name=l322 lab=bn4}
C {lab_pin.sym} 3580 3240 0 0 {name=l323 lab=b4}
C {lab_pin.sym} 3620 3240 2 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3400 0 0 {name=MIN4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3370 2 0 {name=l325 lab=bn4}
C {lab_pin.sym} 3620 3430 2 0 {name=l326 lab=vss}
C {lab_pin.sym} 3580 3400 0 0 {name=l327 lab=b4}
C {lab_pin.sym} 3620 3400 2 0 {name=l328 lab=vss}
