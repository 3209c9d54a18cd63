v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=fcode0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=fcode1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=fcode2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_gh}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_gl}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_sinh}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib_buf}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib_trimgh}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ib_trimgl}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {iref diode: four nfet units under a cascode diode, so every copy sees VDS = v(ngate)} 0 -260 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MC0 L=2 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -70 2 0 {name=l2 lab=ngate}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 -100 2 0 {name=l4 lab=vss}
T {cascode diode, 4 units of the copy cascode: sets the copies' drains to v(ngate)} 90 -120 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MR0 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 lab=ngate}
C {lab_pin.sym} 20 130 2 0 {name=l6 lab=sref}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=vss}
T {unit W4 L8 (32 um2): weak inversion, 2% sigma} 90 80 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MR1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 2 0 {name=l9 lab=ngate}
C {lab_pin.sym} 320 130 2 0 {name=l10 lab=sref}
C {lab_pin.sym} 280 100 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 320 100 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MR2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l13 lab=ngate}
C {lab_pin.sym} 620 130 2 0 {name=l14 lab=sref}
C {lab_pin.sym} 580 100 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 620 100 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MR3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 2 0 {name=l17 lab=ngate}
C {lab_pin.sym} 920 130 2 0 {name=l18 lab=sref}
C {lab_pin.sym} 880 100 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 920 100 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l21 lab=sref}
C {lab_pin.sym} 20 330 2 0 {name=l22 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l24 lab=vss}
T {dummy switch, always on, matches the code switches} 90 280 0 0 0 0.2 0.2 {}
T {fcode0: 1 unit(s), I = 1 x iref/4} 0 440 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MC1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l25 lab=pgate}
C {lab_pin.sym} 20 570 2 0 {name=l26 lab=x0}
C {lab_pin.sym} -20 540 0 0 {name=l27 lab=iref}
C {lab_pin.sym} 20 540 2 0 {name=l28 lab=vss}
T {cascode: holds the copy drain at v(ngate) whatever v(pgate) is} 90 520 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MU0 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 2 0 {name=l29 lab=x0}
C {lab_pin.sym} 320 730 2 0 {name=l30 lab=s0}
C {lab_pin.sym} 280 700 0 0 {name=l31 lab=ngate}
C {lab_pin.sym} 320 700 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MS0 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 2 0 {name=l33 lab=s0}
C {lab_pin.sym} 20 850 2 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 820 0 0 {name=l35 lab=fcode0}
C {lab_pin.sym} 20 820 2 0 {name=l36 lab=vss}
T {source switch, microvolts across it when on} 90 800 0 0 0 0.2 0.2 {}
T {fcode1: 2 unit(s), I = 2 x iref/4} 0 940 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MC2 L=2 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l37 lab=pgate}
C {lab_pin.sym} 20 1070 2 0 {name=l38 lab=x1}
C {lab_pin.sym} -20 1040 0 0 {name=l39 lab=iref}
C {lab_pin.sym} 20 1040 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MU1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 2 0 {name=l41 lab=x1}
C {lab_pin.sym} 320 1230 2 0 {name=l42 lab=s1}
C {lab_pin.sym} 280 1200 0 0 {name=l43 lab=ngate}
C {lab_pin.sym} 320 1200 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MU2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l45 lab=x1}
C {lab_pin.sym} 620 1230 2 0 {name=l46 lab=s1}
C {lab_pin.sym} 580 1200 0 0 {name=l47 lab=ngate}
C {lab_pin.sym} 620 1200 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MS1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l49 lab=s1}
C {lab_pin.sym} 20 1350 2 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l51 lab=fcode1}
C {lab_pin.sym} 20 1320 2 0 {name=l52 lab=vss}
T {fcode2: 4 unit(s), I = 4 x iref/4} 0 1440 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MC3 L=2 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 2 0 {name=l53 lab=pgate}
C {lab_pin.sym} 20 1570 2 0 {name=l54 lab=x2}
C {lab_pin.sym} -20 1540 0 0 {name=l55 lab=iref}
C {lab_pin.sym} 20 1540 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MU3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 2 0 {name=l57 lab=x2}
C {lab_pin.sym} 320 1730 2 0 {name=l58 lab=s2}
C {lab_pin.sym} 280 1700 0 0 {name=l59 lab=ngate}
C {lab_pin.sym} 320 1700 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MU4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1670 2 0 {name=l61 lab=x2}
C {lab_pin.sym} 620 1730 2 0 {name=l62 lab=s2}
C {lab_pin.sym} 580 1700 0 0 {name=l63 lab=ngate}
C {lab_pin.sym} 620 1700 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MU5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 2 0 {name=l65 lab=x2}
C {lab_pin.sym} 920 1730 2 0 {name=l66 lab=s2}
C {lab_pin.sym} 880 1700 0 0 {name=l67 lab=ngate}
C {lab_pin.sym} 920 1700 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MU6 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1670 2 0 {name=l69 lab=x2}
C {lab_pin.sym} 1220 1730 2 0 {name=l70 lab=s2}
C {lab_pin.sym} 1180 1700 0 0 {name=l71 lab=ngate}
C {lab_pin.sym} 1220 1700 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l73 lab=s2}
C {lab_pin.sym} 20 1850 2 0 {name=l74 lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l75 lab=fcode2}
C {lab_pin.sym} 20 1820 2 0 {name=l76 lab=vss}
T {pfet unit W32 L4 (128 um2): wide for a low VSG, so the nfet cascodes keep 0.25 V at fcode 7, ss, 0 C, 1.62 V} 2000 -260 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MP0 L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2020 -70 2 0 {name=l78 lab=pgate}
C {lab_pin.sym} 1980 -100 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 2020 -100 2 0 {name=l80 lab=vdd}
T {diode, one unit carries I_f} 2090 -120 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MP1 L=4 W=36.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2020 180 2 0 {name=l82 lab=ib_gh}
C {lab_pin.sym} 1980 150 0 0 {name=l83 lab=pgate}
C {lab_pin.sym} 2020 150 2 0 {name=l84 lab=vdd}
T {G_H, G_L and sinh copies at W36.1: 1.128 I_f centres f0 between its limits with the extracted core} 2090 130 0 0 0 0.2 0.2 {}
T {buffer copy, one unit, I_f} 3290 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 150 0 0 {name=MP2 L=4 W=36.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2420 180 2 0 {name=l86 lab=ib_gl}
C {lab_pin.sym} 2380 150 0 0 {name=l87 lab=pgate}
C {lab_pin.sym} 2420 150 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 150 0 0 {name=MP3 L=4 W=36.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 120 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2820 180 2 0 {name=l90 lab=ib_sinh}
C {lab_pin.sym} 2780 150 0 0 {name=l91 lab=pgate}
C {lab_pin.sym} 2820 150 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 150 0 0 {name=MP4 L=4 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 120 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3220 180 2 0 {name=l94 lab=ib_buf}
C {lab_pin.sym} 3180 150 0 0 {name=l95 lab=pgate}
C {lab_pin.sym} 3220 150 2 0 {name=l96 lab=vdd}
T {trim full scales are set by L at wide W: narrow widths and series stacks of units came out 30% high in the kit models} 2000 340 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MGL L=10 W=36.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2020 480 2 0 {name=l98 lab=ib_trimgl}
C {lab_pin.sym} 1980 450 0 0 {name=l99 lab=pgate}
C {lab_pin.sym} 2020 450 2 0 {name=l100 lab=vdd}
T {0.451 I_f: L 10, W scaled with the G_L copy} 2090 430 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=MGH L=18.7 W=27.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 420 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2620 480 2 0 {name=l102 lab=ib_trimgh}
C {lab_pin.sym} 2580 450 0 0 {name=l103 lab=pgate}
C {lab_pin.sym} 2620 450 2 0 {name=l104 lab=vdd}
T {0.18 I_f: L 18.7 at W27.1, so the G_H trim spans the G_H and buffer offsets of every sample with room} 2690 430 0 0 0 0.2 0.2 {}
