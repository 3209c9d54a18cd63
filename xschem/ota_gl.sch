v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=settle}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=trimp}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=trimn}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vref}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
T {input pair and tail} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIP L=4 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=trimp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {240 um2 for 0.6 mV sigma, deep weak inversion, + side} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIN L=4 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=trimn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {separate instance so the two draws differ} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT L=4 W=22 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {5 of W 22 against 2 of W 4 in MB, as drawn; 110 um against 8 um, and the narrow-width effect lifts the ratio to about 15} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB L=4 W=4 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {ibias diode, the drawn device} 860 50 0 0 0.2 0.2 {}
T {pfet loads, mirrors and cascodes} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MLP L=10 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=trimp}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=trimp}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
T {500 um2 for matching and flicker noise, weak inversion for headroom} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MOP L=10 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=trimp}
C {lab_pin.sym} 320 280 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 320 250 0 0 {name=l24 lab=vdd}
T {sources into out} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MCP L=1 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 620 280 0 0 {name=l27 lab=out}
C {lab_pin.sym} 620 250 0 0 {name=l28 lab=vdd}
T {output cascode} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MLN L=10 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=trimn}
C {lab_pin.sym} 920 280 0 0 {name=l31 lab=trimn}
C {lab_pin.sym} 920 250 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MON L=10 W=50 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=trimn}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=sm}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MCM L=1 W=60 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l37 lab=sm}
C {lab_pin.sym} 1480 250 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1520 280 0 0 {name=l39 lab=nmir}
C {lab_pin.sym} 1520 250 0 0 {name=l40 lab=vdd}
T {holds MON at the drain voltage of MOP, so the mirrors carry no systematic offset} 1460 300 0 0 0.2 0.2 {}
T {nfet mirror and cascode} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MCD L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=nmir}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=sd}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vss}
T {holds MDN at the drain voltage of MMN} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MDN L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=nmir}
C {lab_pin.sym} 320 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l48 lab=vss}
T {160 um2 for matching and flicker noise} 260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MMN L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=nmir}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MCN L=1 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=out}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=vss}
T {output cascode} 860 550 0 0 0.2 0.2 {}
T {cascode bias} 0 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MBP L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} -20 750 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 20 780 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l60 lab=vss}
T {one unit, ibias/4 into the cascode bias} -40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPD L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 320 780 0 0 {name=l63 lab=vcp}
C {lab_pin.sym} 320 750 0 0 {name=l64 lab=vdd}
T {long and narrow, so MOP keeps about 0.15 V} 260 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MPM L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 620 780 0 0 {name=l67 lab=vcn}
C {lab_pin.sym} 620 750 0 0 {name=l68 lab=vdd}
T {copy of MPD} 560 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MND L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 880 750 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 920 780 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l72 lab=vss}
T {long and narrow, so MMN keeps about 0.15 V} 860 800 0 0 0.2 0.2 {}
T {+ input network} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CCP model=cap_mim_m3_1 W=2.236 L=2.236 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 0 1030 0 0 {name=l74 lab=inp}
T {10 fF unit, 2.236 um square} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CSP model=cap_mim_m3_1 W=2.236 L=2.236 MF=500 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l75 lab=gp}
C {lab_pin.sym} 300 1030 0 0 {name=l76 lab=vss}
C {pseudo_res.sym} 600 1000 0 0 {name=XRP1}
C {lab_pin.sym} 560 1000 0 0 {name=l77 lab=gp}
C {lab_pin.sym} 640 1000 0 0 {name=l78 lab=rp1}
T {DC path to inp} 560 1050 0 0 0.2 0.2 {}
C {pseudo_res.sym} 900 1000 0 0 {name=XRP2}
C {lab_pin.sym} 860 1000 0 0 {name=l79 lab=rp1}
C {lab_pin.sym} 940 1000 0 0 {name=l80 lab=rp2}
C {pseudo_res.sym} 1200 1000 0 0 {name=XRP3}
C {lab_pin.sym} 1160 1000 0 0 {name=l81 lab=rp2}
C {lab_pin.sym} 1240 1000 0 0 {name=l82 lab=rp3}
C {pseudo_res.sym} 1500 1000 0 0 {name=XRP4}
C {lab_pin.sym} 1460 1000 0 0 {name=l83 lab=rp3}
C {lab_pin.sym} 1540 1000 0 0 {name=l84 lab=rp4}
C {pseudo_res.sym} 1800 1000 0 0 {name=XRP5}
C {lab_pin.sym} 1760 1000 0 0 {name=l85 lab=rp4}
C {lab_pin.sym} 1840 1000 0 0 {name=l86 lab=rp5}
C {pseudo_res.sym} 2100 1000 0 0 {name=XRP6}
C {lab_pin.sym} 2060 1000 0 0 {name=l87 lab=rp5}
C {lab_pin.sym} 2140 1000 0 0 {name=l88 lab=inp}
T {- input network} 0 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=CCN model=cap_mim_m3_1 W=2.236 L=2.236 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 0 1280 0 0 {name=l94 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1250 0 0 {name=CSN model=cap_mim_m3_1 W=2.236 L=2.236 MF=504 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l95 lab=gn}
C {lab_pin.sym} 300 1280 0 0 {name=l96 lab=vss}
C {pseudo_res.sym} 600 1250 0 0 {name=XRN1}
C {lab_pin.sym} 560 1250 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 640 1250 0 0 {name=l98 lab=rn1}
T {DC path to inn} 560 1300 0 0 0.2 0.2 {}
C {pseudo_res.sym} 900 1250 0 0 {name=XRN2}
C {lab_pin.sym} 860 1250 0 0 {name=l99 lab=rn1}
C {lab_pin.sym} 940 1250 0 0 {name=l100 lab=rn2}
C {pseudo_res.sym} 1200 1250 0 0 {name=XRN3}
C {lab_pin.sym} 1160 1250 0 0 {name=l101 lab=rn2}
C {lab_pin.sym} 1240 1250 0 0 {name=l102 lab=inn}
C {gate_switch.sym} 2400 1000 0 0 {name=XSP}
C {lab_pin.sym} 2320 970 0 0 {name=ln69 lab=gp}
C {lab_pin.sym} 2320 990 0 0 {name=ln70 lab=inp}
C {lab_pin.sym} 2320 1010 0 0 {name=ln71 lab=holdp}
C {lab_pin.sym} 2320 1030 0 0 {name=ln72 lab=settle}
C {lab_pin.sym} 2320 1050 0 0 {name=ln72g lab=settle}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MHP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=ln73 lab=vref}
C {lab_pin.sym} 2680 1000 0 0 {name=ln74 lab=settle}
C {lab_pin.sym} 2720 1030 0 0 {name=ln75 lab=holdp}
C {lab_pin.sym} 2720 1000 0 0 {name=ln76 lab=vref}
T {holds the switch on vref while settle is low; off before the switch closes} 2660 1050 0 0 0.2 0.2 {}
C {gate_switch.sym} 1500 1250 0 0 {name=XSN}
C {lab_pin.sym} 1420 1220 0 0 {name=ln77 lab=gn}
C {lab_pin.sym} 1420 1240 0 0 {name=ln78 lab=inn}
C {lab_pin.sym} 1420 1260 0 0 {name=ln79 lab=holdn}
C {lab_pin.sym} 1420 1280 0 0 {name=ln80 lab=settle}
C {lab_pin.sym} 1420 1300 0 0 {name=ln80g lab=settle}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MHN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=ln81 lab=vref}
C {lab_pin.sym} 1780 1250 0 0 {name=ln82 lab=settle}
C {lab_pin.sym} 1820 1280 0 0 {name=ln83 lab=holdn}
C {lab_pin.sym} 1820 1250 0 0 {name=ln84 lab=vref}
T {holds the switch on vref while settle is low; off before the switch closes} 1760 1300 0 0 0.2 0.2 {}
