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
C {iopin.sym} -400 0 0 0 {name=p11 lab=settle_gate}
T {input pair and tail} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIP L=3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=trimp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {12 um2, gate load under 10% of the 550 fF shunt, + side} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIN L=3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=trimn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {separate instance so the two draws differ} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT L=4 W=1 nf=1 mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {24 units against 20 in MB, 24 nA} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB L=4 W=1 nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {ibias diode, same unit as the tail} 860 50 0 0 0.2 0.2 {}
T {pfet loads, mirrors and cascodes} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MLP L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=trimp}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=trimp}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
T {16 um2 for flicker noise, weak inversion} -40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MOP L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=trimp}
C {lab_pin.sym} 320 280 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 320 250 0 0 {name=l24 lab=vdd}
T {sources into out} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MCP L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 620 280 0 0 {name=l27 lab=out}
C {lab_pin.sym} 620 250 0 0 {name=l28 lab=vdd}
T {output cascode} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MLN L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=trimn}
C {lab_pin.sym} 920 280 0 0 {name=l31 lab=trimn}
C {lab_pin.sym} 920 250 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MON L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=trimn}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=sm}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=MCM L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l37 lab=sm}
C {lab_pin.sym} 1480 250 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 1520 280 0 0 {name=l39 lab=nmir}
C {lab_pin.sym} 1520 250 0 0 {name=l40 lab=vdd}
T {holds MON at the drain voltage of MOP, so the mirrors carry no systematic offset} 1460 300 0 0 0.2 0.2 {}
T {nfet mirror and cascode} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MCD L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=nmir}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=sd}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vss}
T {holds MDN at the drain voltage of MMN} -40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MDN L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=sd}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=nmir}
C {lab_pin.sym} 320 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l48 lab=vss}
T {16 um2 for flicker noise} 260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MMN L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=nmir}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MCN L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=out}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=vss}
T {output cascode} 860 550 0 0 0.2 0.2 {}
T {cascode bias} 0 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MBP L=4 W=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l57 lab=vcp}
C {lab_pin.sym} -20 750 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 20 780 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l60 lab=vss}
T {four units, ibias/5 into the cascode bias} -40 800 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CCP model=cap_mim_m3_1 W=5.244 L=5.244 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=ln21 lab=gp}
C {lab_pin.sym} 0 1030 0 0 {name=ln22 lab=inp}
T {55 fF unit, 5.244 um square} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CSP model=cap_mim_m3_1 W=5.244 L=5.244 MF=11 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=ln23 lab=gp}
C {lab_pin.sym} 300 1030 0 0 {name=ln24 lab=vss}
T {11 units: the wide stack adds about 6 fF across the coupling unit} 260 1050 0 0 0.2 0.2 {}
C {pseudo_res_wide.sym} 600 1000 0 0 {name=XRP1}
C {lab_pin.sym} 560 1000 0 0 {name=ln25 lab=gp}
C {lab_pin.sym} 640 1000 0 0 {name=ln26 lab=rp1}
C {pseudo_res_wide.sym} 900 1000 0 0 {name=XRP2}
C {lab_pin.sym} 860 1000 0 0 {name=ln27 lab=rp1}
C {lab_pin.sym} 940 1000 0 0 {name=ln28 lab=inp}
T {DC path to the input, two wide units: about twice the switch junction's conductance} 560 1050 0 0 0.2 0.2 {}
C {gate_switch.sym} 1300 1000 0 0 {name=XSP}
C {lab_pin.sym} 1220 970 0 0 {name=ln29 lab=gp}
C {lab_pin.sym} 1220 990 0 0 {name=ln30 lab=inp}
C {lab_pin.sym} 1220 1010 0 0 {name=ln31 lab=holdp}
C {lab_pin.sym} 1220 1030 0 0 {name=ln32 lab=settle}
C {lab_pin.sym} 1220 1050 0 0 {name=ln32g lab=settle_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CQPC model=cap_mim_m3_1 W=5.244 L=5.244 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=ln33 lab=holdp}
C {lab_pin.sym} 1600 1030 0 0 {name=ln34 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1000 0 0 {name=CQPS model=cap_mim_m3_1 W=5.244 L=5.244 MF=10 spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=ln35 lab=holdp}
C {lab_pin.sym} 1900 1030 0 0 {name=ln36 lab=vss}
T {copy of the gate's divider, so the hold node follows the gate's swing} 1560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MQPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=ln37 lab=holdp}
C {lab_pin.sym} 2180 1000 0 0 {name=ln38 lab=qp_mid}
C {lab_pin.sym} 2220 1030 0 0 {name=ln39 lab=qp_mid}
C {lab_pin.sym} 2220 1000 0 0 {name=ln40 lab=holdp}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MQPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=ln41 lab=vref}
C {lab_pin.sym} 2380 1000 0 0 {name=ln42 lab=qp_mid}
C {lab_pin.sym} 2420 1030 0 0 {name=ln43 lab=qp_mid}
C {lab_pin.sym} 2420 1000 0 0 {name=ln44 lab=vref}
T {short pseudo-resistor to vref: about 300 times the junction's leakage, so the hold node stays within 0.1 mV of vref, with its corner below f0 at ff_hot} 2160 1050 0 0 0.2 0.2 {}
T {- input network} 0 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1350 0 0 {name=CCN model=cap_mim_m3_1 W=5.244 L=5.244 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=ln45 lab=gn}
C {lab_pin.sym} 0 1380 0 0 {name=ln46 lab=inn}
T {55 fF unit, 5.244 um square} -40 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1350 0 0 {name=CSN model=cap_mim_m3_1 W=5.244 L=5.244 MF=11 spiceprefix=X}
C {lab_pin.sym} 300 1320 0 0 {name=ln47 lab=gn}
C {lab_pin.sym} 300 1380 0 0 {name=ln48 lab=vss}
T {11 units: the wide stack adds about 6 fF across the coupling unit} 260 1400 0 0 0.2 0.2 {}
C {pseudo_res_wide.sym} 600 1350 0 0 {name=XRN1}
C {lab_pin.sym} 560 1350 0 0 {name=ln49 lab=gn}
C {lab_pin.sym} 640 1350 0 0 {name=ln50 lab=rn1}
C {pseudo_res_wide.sym} 900 1350 0 0 {name=XRN2}
C {lab_pin.sym} 860 1350 0 0 {name=ln51 lab=rn1}
C {lab_pin.sym} 940 1350 0 0 {name=ln52 lab=inn}
T {DC path to the input, two wide units: about twice the switch junction's conductance} 560 1400 0 0 0.2 0.2 {}
C {gate_switch.sym} 1300 1350 0 0 {name=XSN}
C {lab_pin.sym} 1220 1320 0 0 {name=ln53 lab=gn}
C {lab_pin.sym} 1220 1340 0 0 {name=ln54 lab=inn}
C {lab_pin.sym} 1220 1360 0 0 {name=ln55 lab=holdn}
C {lab_pin.sym} 1220 1380 0 0 {name=ln56 lab=settle}
C {lab_pin.sym} 1220 1400 0 0 {name=ln56g lab=settle_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1350 0 0 {name=CQNC model=cap_mim_m3_1 W=5.244 L=5.244 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1320 0 0 {name=ln57 lab=holdn}
C {lab_pin.sym} 1600 1380 0 0 {name=ln58 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1350 0 0 {name=CQNS model=cap_mim_m3_1 W=5.244 L=5.244 MF=10 spiceprefix=X}
C {lab_pin.sym} 1900 1320 0 0 {name=ln59 lab=holdn}
C {lab_pin.sym} 1900 1380 0 0 {name=ln60 lab=vss}
T {copy of the gate's divider, so the hold node follows the gate's swing} 1560 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1350 0 0 {name=MQNA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 0 {name=ln61 lab=holdn}
C {lab_pin.sym} 2180 1350 0 0 {name=ln62 lab=qn_mid}
C {lab_pin.sym} 2220 1380 0 0 {name=ln63 lab=qn_mid}
C {lab_pin.sym} 2220 1350 0 0 {name=ln64 lab=holdn}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1350 0 0 {name=MQNB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1320 0 0 {name=ln65 lab=vref}
C {lab_pin.sym} 2380 1350 0 0 {name=ln66 lab=qn_mid}
C {lab_pin.sym} 2420 1380 0 0 {name=ln67 lab=qn_mid}
C {lab_pin.sym} 2420 1350 0 0 {name=ln68 lab=vref}
T {short pseudo-resistor to vref: about 300 times the junction's leakage, so the hold node stays within 0.1 mV of vref, with its corner below f0 at ff_hot} 2160 1400 0 0 0.2 0.2 {}
