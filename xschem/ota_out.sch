v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Neither lvt pair alone spans 0.61 to 1.33 V at 1.62 V and -20 C, so both feed one folded cascode} -300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M0 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L for VDSAT 0.17 V at 10 uA, L=1 for match} 140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=M1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {copy of M0, 10 uA} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS bias diode for the N tail} 140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M3 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l13 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {copy of M0, 10 uA} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M4 L=3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small W/L sets the NMOS cascode gate, 0.28 V on M19} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=M5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l21 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} -20 650 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 680 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l24 sig_type=std_logic lab=vss}
T {copy of M2, 10 uA} 140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 650 0 0 {name=M6 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 680 0 1 {name=l25 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 680 650 0 0 {name=l26 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 720 620 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 650 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {small W/L sets the PMOS cascode gate, 0.44 V on M13} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=M7 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l29 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {2x M0, 20 uA tail} 840 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=M8 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l33 sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l35 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l36 sig_type=std_logic lab=ptail}
T {PMOS pair, carries the low end, L=1 for match} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -350 0 0 {name=M9 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l37 sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l38 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l39 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l40 sig_type=std_logic lab=ptail}
T {matched to M8} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=M10 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l41 sig_type=std_logic lab=topl}
C {devices/lab_pin.sym} 680 150 0 0 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 180 0 1 {name=l43 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 720 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NMOS pair, carries the high end, L=1 for match} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 150 0 0 {name=M11 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l45 sig_type=std_logic lab=topr}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l46 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l47 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {matched to M10} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=M12 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l49 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 680 400 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2x M2, wide for low VDSAT in the crossover} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -600 0 0 {name=M13 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l53 sig_type=std_logic lab=topl}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {2x M0, 20 uA fold current} 2240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=M14 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l57 sig_type=std_logic lab=topr}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matched to M13} 2940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -350 0 0 {name=M15 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l61 sig_type=std_logic lab=cascl}
C {devices/lab_pin.sym} 2080 -350 0 0 {name=l62 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l63 sig_type=std_logic lab=topl}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {short L, cascode only} 2240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -350 0 0 {name=M16 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -320 0 1 {name=l65 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2780 -350 0 0 {name=l66 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2820 -380 0 1 {name=l67 sig_type=std_logic lab=topr}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {matched to M15} 2940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=M17 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l69 sig_type=std_logic lab=cascl}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l70 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l71 sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {short L, cascode only} 2240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -100 0 0 {name=M18 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l73 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l74 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l75 sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {matched to M17} 2940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 150 0 0 {name=M19 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l77 sig_type=std_logic lab=foldl}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l78 sig_type=std_logic lab=cascl}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l80 sig_type=std_logic lab=vss}
T {wide-swing mirror, carries 10 to 30 uA} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 150 0 0 {name=M20 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l81 sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l82 sig_type=std_logic lab=cascl}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matched to M19} 2940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -600 0 0 {name=M21 L=1 W=180 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 -600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {15x M0, 150 uA for the 2 pF pole} 3640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 150 0 0 {name=M22 L=0.5 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l90 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 3520 180 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l92 sig_type=std_logic lab=vss}
T {gm near 2.4 mS, VDSAT near 0.1 V} 3640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -350 0 0 {name=R1 L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -380 0 1 {name=l93 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 3500 -320 0 1 {name=l94 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 3480 -350 0 0 {name=l95 sig_type=std_logic lab=vss}
T {about 500 ohm, zero moved past the second pole} 3640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -100 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -130 0 1 {name=l96 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 3500 -70 0 1 {name=l97 sig_type=std_logic lab=out}
T {about 1.4 pF for 35 MHz into 2 pF} 3640 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 -600 0 0 {name=Cw1 m=1 value=20f}
C {devices/lab_pin.sym} 4200 -630 0 1 {name=l98 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4200 -570 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 -350 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 4200 -380 0 1 {name=l100 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 4200 -320 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 -100 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 4200 -130 0 1 {name=l102 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 4200 -70 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 150 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 4200 120 0 1 {name=l104 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4200 180 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 400 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 4200 370 0 1 {name=l106 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 4200 430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -600 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l108 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 400 0 0 {name=Cw7 m=1 value=3f}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l110 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 400 0 0 {name=Cw8 m=1 value=3f}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l112 sig_type=std_logic lab=foldr}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3500 650 0 0 {name=Cw9 m=1 value=3f}
C {devices/lab_pin.sym} 3500 620 0 1 {name=l114 sig_type=std_logic lab=topr}
C {devices/lab_pin.sym} 3500 680 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=ibias}
