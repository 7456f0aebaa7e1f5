v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=M0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L for VOD 0.2 V at 10 uA, L=1 for match} 140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=M5 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5x M0, 50 uA tail} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -350 0 0 {name=M7 L=1 W=160 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -350 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2120 -320 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {20x M0, 200 uA for the second pole} 2240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=tail}
T {W for gm/Id near 12, L=1 for gain, bulk at source} 140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=M2 L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l19 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l20 sig_type=std_logic lab=tail}
T {matched to M1} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M3 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 150 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 180 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt and wide, low VGS keeps the pair saturated} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=M4 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l25 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 680 150 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 720 180 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched to M3} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 150 0 0 {name=M6 L=0.5 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {8x M4 for no systematic offset, VDSAT near 0.1 V} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -100 0 0 {name=R1 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 1.7 kohm, left-half-plane zero near 200 MHz for lead at the follower crossover} 1540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l36 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l37 sig_type=std_logic lab=out}
T {about 0.5 pF for 70 MHz GBW} 1540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -350 0 0 {name=Cw1 m=1 value=20f}
C {devices/lab_pin.sym} 2800 -380 0 1 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2800 -320 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 -100 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 2800 -130 0 1 {name=l40 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2800 -70 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 150 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 2800 120 0 1 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2800 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 400 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 400 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l46 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 400 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 650 0 0 {name=Cw7 m=1 value=3f}
C {devices/lab_pin.sym} 2800 620 0 1 {name=l50 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2800 680 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=ibias}
