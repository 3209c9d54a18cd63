v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vx}
C {iopin.sym} -400 80 0 0 {name=p3 lab=probe}
C {iopin.sym} -400 120 0 0 {name=p10 lab=probe_ref}
C {iopin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p5 lab=out}
C {iopin.sym} -400 240 0 0 {name=p6 lab=outref}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 2 0 {name=l2 lab=proben}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=probe}
C {lab_pin.sym} 20 -100 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l5 lab=proben}
C {lab_pin.sym} 20 130 2 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=probe}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=vss}
T {probe inverter} 90 80 0 0 0 0.2 0.2 {}
T {probe mux: minimum-width gates, L 0.5, about 2 fF on vout and vx; both gates sit a rail beyond 0.9 V when off, so nothing leaks} 400 -260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 2 0 {name=l9 lab=vout}
C {lab_pin.sym} 420 -70 2 0 {name=l10 lab=selected}
C {lab_pin.sym} 380 -100 0 0 {name=l11 lab=proben}
C {lab_pin.sym} 420 -100 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 2 0 {name=l13 lab=vout}
C {lab_pin.sym} 420 130 2 0 {name=l14 lab=selected}
C {lab_pin.sym} 380 100 0 0 {name=l15 lab=probe}
C {lab_pin.sym} 420 100 2 0 {name=l16 lab=vdd}
T {vout when probe is low} 490 80 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l17 lab=vx}
C {lab_pin.sym} 820 -70 2 0 {name=l18 lab=selected}
C {lab_pin.sym} 780 -100 0 0 {name=l19 lab=probe}
C {lab_pin.sym} 820 -100 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 2 0 {name=l21 lab=vx}
C {lab_pin.sym} 820 130 2 0 {name=l22 lab=selected}
C {lab_pin.sym} 780 100 0 0 {name=l23 lab=proben}
C {lab_pin.sym} 820 100 2 0 {name=l24 lab=vdd}
T {vx when probe is high} 890 80 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIPR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 430 2 0 {name=l54 lab=probe_refn}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=probe_ref}
C {lab_pin.sym} 20 400 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MINR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l57 lab=probe_refn}
C {lab_pin.sym} 20 630 2 0 {name=l58 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=probe_ref}
C {lab_pin.sym} 20 600 2 0 {name=l60 lab=vss}
T {probe_ref inverter} 90 580 0 0 0 0.2 0.2 {}
T {vref stage: minimum gates as in the probe mux, about 4 fF more on vout. Each off gate sits a rail beyond 0.9 V.} 400 240 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l61 lab=selected}
C {lab_pin.sym} 420 430 2 0 {name=l62 lab=fgate}
C {lab_pin.sym} 380 400 0 0 {name=l63 lab=probe_refn}
C {lab_pin.sym} 420 400 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPC L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l65 lab=selected}
C {lab_pin.sym} 420 630 2 0 {name=l66 lab=fgate}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=probe_ref}
C {lab_pin.sym} 420 600 2 0 {name=l68 lab=vdd}
T {vout or vx when probe_ref is low} 490 580 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l69 lab=vref}
C {lab_pin.sym} 820 430 2 0 {name=l70 lab=fgate}
C {lab_pin.sym} 780 400 0 0 {name=l71 lab=probe_ref}
C {lab_pin.sym} 820 400 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPD L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l73 lab=vref}
C {lab_pin.sym} 820 630 2 0 {name=l74 lab=fgate}
C {lab_pin.sym} 780 600 0 0 {name=l75 lab=probe_refn}
C {lab_pin.sym} 820 600 2 0 {name=l76 lab=vdd}
T {vref when probe_ref is high, to read it through the main follower} 890 580 0 0 0 0.2 0.2 {}
T {matched nfet followers, body on vss: gain 1/n near 0.8} 1300 -260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MF L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1320 -70 2 0 {name=l26 lab=out}
C {lab_pin.sym} 1280 -100 0 0 {name=l27 lab=fgate}
C {lab_pin.sym} 1320 -100 2 0 {name=l28 lab=vss}
T {W10 L10 (100 um2): the two followers' mismatch is the offset of out - outref, so matching wins over the gate load on vout} 1390 -120 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MR L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -130 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1720 -70 2 0 {name=l30 lab=outref}
C {lab_pin.sym} 1680 -100 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 1720 -100 2 0 {name=l32 lab=vss}
T {replica on vref} 1790 -120 0 0 0 0.2 0.2 {}
T {sinks: 2 units of the ibias diode each, W8 L16 (128 um2) for about 1% sigma a unit} 1300 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MD L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 2 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1320 430 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 1320 400 2 0 {name=l36 lab=vss}
T {ibias diode, one unit} 1390 380 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MSO0 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 2 0 {name=l37 lab=out}
C {lab_pin.sym} 1720 430 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 1680 400 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 1720 400 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=MSR0 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 620 2 0 {name=l41 lab=outref}
C {lab_pin.sym} 1720 680 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 1680 650 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 1720 650 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MSO1 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 2 0 {name=l45 lab=out}
C {lab_pin.sym} 2020 430 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 2020 400 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 650 0 0 {name=MSR1 L=16 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 620 2 0 {name=l49 lab=outref}
C {lab_pin.sym} 2020 680 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 1980 650 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 2020 650 2 0 {name=l52 lab=vss}
