v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=ibn_inv}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=ibn_noninv}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=ibn_out}
C {devices/opin.sym} -200 -280 0 0 {name=p7 lab=ibn_vcm}
C {devices/opin.sym} -200 -260 0 0 {name=p8 lab=ibp_rep}
C {devices/opin.sym} -200 -240 0 0 {name=p9 lab=ibp_ncas}
C {devices/opin.sym} -200 -220 0 0 {name=p10 lab=ibn_pcas}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=power_down}
C {devices/ipin.sym} -200 -180 0 0 {name=p12 lab=power_down_b}
T {NMOS MIRROR} -200 -500 0 0 0.4 0.4 {}
T {input, diode through its cascode} 0 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -250 0 0 {name=MC0 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l3 lab=xin}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 lab=vss}
T {lvt cascode on ibias, VDS of units near 0.15 V} 40 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -250 0 0 {name=MN0a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -280 0 1 {name=l5 lab=xin}
C {devices/lab_pin.sym} 330 -250 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 370 -220 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 370 -250 0 1 {name=l8 lab=vss}
T {2 uA unit, L=6 for matching} 290 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -250 0 0 {name=MN0b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -280 0 1 {name=l9 lab=xin}
C {devices/lab_pin.sym} 530 -250 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 570 -220 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 570 -250 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 -250 0 0 {name=MN0c L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -280 0 1 {name=l13 lab=xin}
C {devices/lab_pin.sym} 730 -250 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 770 -220 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 -250 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -250 0 0 {name=MN0d L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -280 0 1 {name=l17 lab=xin}
C {devices/lab_pin.sym} 930 -250 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 970 -220 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 970 -250 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -250 0 0 {name=MN0e L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -280 0 1 {name=l21 lab=xin}
C {devices/lab_pin.sym} 1130 -250 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1170 -220 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1170 -250 0 1 {name=l24 lab=vss}
T {ibn_inv, 10 uA} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 10 0 0 {name=MC1 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l25 lab=ibn_inv}
C {devices/lab_pin.sym} 80 10 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 120 40 0 1 {name=l27 lab=xinv}
C {devices/lab_pin.sym} 120 10 0 1 {name=l28 lab=vss}
T {cascode, VDSAT 0.05 V} 40 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 10 0 0 {name=MN1a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -20 0 1 {name=l29 lab=xinv}
C {devices/lab_pin.sym} 330 10 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 370 40 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 370 10 0 1 {name=l32 lab=vss}
T {2 uA unit, L=6 for matching} 290 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 10 0 0 {name=MN1b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -20 0 1 {name=l33 lab=xinv}
C {devices/lab_pin.sym} 530 10 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 570 40 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 570 10 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 10 0 0 {name=MN1c L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -20 0 1 {name=l37 lab=xinv}
C {devices/lab_pin.sym} 730 10 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 770 40 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 10 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 10 0 0 {name=MN1d L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -20 0 1 {name=l41 lab=xinv}
C {devices/lab_pin.sym} 930 10 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 970 40 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 970 10 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 10 0 0 {name=MN1e L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -20 0 1 {name=l45 lab=xinv}
C {devices/lab_pin.sym} 1130 10 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 1170 40 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1170 10 0 1 {name=l48 lab=vss}
T {ibn_noninv, 10 uA} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 270 0 0 {name=MC2 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 240 0 1 {name=l49 lab=ibn_noninv}
C {devices/lab_pin.sym} 80 270 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 120 300 0 1 {name=l51 lab=xnoninv}
C {devices/lab_pin.sym} 120 270 0 1 {name=l52 lab=vss}
T {cascode, VDSAT 0.05 V} 40 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 270 0 0 {name=MN2a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 240 0 1 {name=l53 lab=xnoninv}
C {devices/lab_pin.sym} 330 270 0 0 {name=l54 lab=ibias}
C {devices/lab_pin.sym} 370 300 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 370 270 0 1 {name=l56 lab=vss}
T {2 uA unit, L=6 for matching} 290 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 270 0 0 {name=MN2b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 240 0 1 {name=l57 lab=xnoninv}
C {devices/lab_pin.sym} 530 270 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 570 300 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 570 270 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 270 0 0 {name=MN2c L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 240 0 1 {name=l61 lab=xnoninv}
C {devices/lab_pin.sym} 730 270 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 770 300 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 770 270 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 270 0 0 {name=MN2d L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 240 0 1 {name=l65 lab=xnoninv}
C {devices/lab_pin.sym} 930 270 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 970 300 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 970 270 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 270 0 0 {name=MN2e L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 240 0 1 {name=l69 lab=xnoninv}
C {devices/lab_pin.sym} 1130 270 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 1170 300 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l72 lab=vss}
T {ibn_out, 10 uA} 0 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 530 0 0 {name=MC3 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 500 0 1 {name=l73 lab=ibn_out}
C {devices/lab_pin.sym} 80 530 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 120 560 0 1 {name=l75 lab=xout}
C {devices/lab_pin.sym} 120 530 0 1 {name=l76 lab=vss}
T {cascode, VDSAT 0.05 V} 40 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 530 0 0 {name=MN3a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 500 0 1 {name=l77 lab=xout}
C {devices/lab_pin.sym} 330 530 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 370 560 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 370 530 0 1 {name=l80 lab=vss}
T {2 uA unit, L=6 for matching} 290 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 530 0 0 {name=MN3b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 500 0 1 {name=l81 lab=xout}
C {devices/lab_pin.sym} 530 530 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 570 560 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 570 530 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 530 0 0 {name=MN3c L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 500 0 1 {name=l85 lab=xout}
C {devices/lab_pin.sym} 730 530 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 770 560 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 770 530 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 530 0 0 {name=MN3d L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 500 0 1 {name=l89 lab=xout}
C {devices/lab_pin.sym} 930 530 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 970 560 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 970 530 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 530 0 0 {name=MN3e L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 500 0 1 {name=l93 lab=xout}
C {devices/lab_pin.sym} 1130 530 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 1170 560 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1170 530 0 1 {name=l96 lab=vss}
T {ibn_vcm, 10 uA} 0 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 790 0 0 {name=MC4 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 760 0 1 {name=l97 lab=ibn_vcm}
C {devices/lab_pin.sym} 80 790 0 0 {name=l98 lab=ibias}
C {devices/lab_pin.sym} 120 820 0 1 {name=l99 lab=xvcm}
C {devices/lab_pin.sym} 120 790 0 1 {name=l100 lab=vss}
T {cascode, VDSAT 0.05 V} 40 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 790 0 0 {name=MN4a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 760 0 1 {name=l101 lab=xvcm}
C {devices/lab_pin.sym} 330 790 0 0 {name=l102 lab=ibias}
C {devices/lab_pin.sym} 370 820 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 370 790 0 1 {name=l104 lab=vss}
T {2 uA unit, L=6 for matching} 290 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 790 0 0 {name=MN4b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 760 0 1 {name=l105 lab=xvcm}
C {devices/lab_pin.sym} 530 790 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 570 820 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 570 790 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 790 0 0 {name=MN4c L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 760 0 1 {name=l109 lab=xvcm}
C {devices/lab_pin.sym} 730 790 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 770 820 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 770 790 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 790 0 0 {name=MN4d L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 760 0 1 {name=l113 lab=xvcm}
C {devices/lab_pin.sym} 930 790 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 970 820 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 970 790 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 790 0 0 {name=MN4e L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 760 0 1 {name=l117 lab=xvcm}
C {devices/lab_pin.sym} 1130 790 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 1170 820 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1170 790 0 1 {name=l120 lab=vss}
T {ibn_pcas, 4 uA} 0 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1050 0 0 {name=MC5 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1020 0 1 {name=l121 lab=ibn_pcas}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 120 1080 0 1 {name=l123 lab=xpcas}
C {devices/lab_pin.sym} 120 1050 0 1 {name=l124 lab=vss}
T {cascode, VDSAT 0.05 V} 40 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1050 0 0 {name=MN5a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 1020 0 1 {name=l125 lab=xpcas}
C {devices/lab_pin.sym} 330 1050 0 0 {name=l126 lab=ibias}
C {devices/lab_pin.sym} 370 1080 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 370 1050 0 1 {name=l128 lab=vss}
T {2 uA unit, L=6 for matching} 290 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1050 0 0 {name=MN5b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1020 0 1 {name=l129 lab=xpcas}
C {devices/lab_pin.sym} 530 1050 0 0 {name=l130 lab=ibias}
C {devices/lab_pin.sym} 570 1080 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 570 1050 0 1 {name=l132 lab=vss}
T {PMOS mirror feed, 4 uA} 0 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1310 0 0 {name=MC6 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l133 lab=vgp}
C {devices/lab_pin.sym} 80 1310 0 0 {name=l134 lab=ibias}
C {devices/lab_pin.sym} 120 1340 0 1 {name=l135 lab=xfeed}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l136 lab=vss}
T {cascode, VDSAT 0.05 V} 40 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1310 0 0 {name=MN6a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 1280 0 1 {name=l137 lab=xfeed}
C {devices/lab_pin.sym} 330 1310 0 0 {name=l138 lab=ibias}
C {devices/lab_pin.sym} 370 1340 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 370 1310 0 1 {name=l140 lab=vss}
T {2 uA unit, L=6 for matching} 290 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1310 0 0 {name=MN6b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1280 0 1 {name=l141 lab=xfeed}
C {devices/lab_pin.sym} 530 1310 0 0 {name=l142 lab=ibias}
C {devices/lab_pin.sym} 570 1340 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 570 1310 0 1 {name=l144 lab=vss}
T {PMOS cascode bias, 4 uA} 0 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1570 0 0 {name=MC7 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1540 0 1 {name=l145 lab=vcasp}
C {devices/lab_pin.sym} 80 1570 0 0 {name=l146 lab=ibias}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l147 lab=xgen}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l148 lab=vss}
T {cascode, VDSAT 0.05 V} 40 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1570 0 0 {name=MN7a L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 1540 0 1 {name=l149 lab=xgen}
C {devices/lab_pin.sym} 330 1570 0 0 {name=l150 lab=ibias}
C {devices/lab_pin.sym} 370 1600 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 370 1570 0 1 {name=l152 lab=vss}
T {2 uA unit, L=6 for matching} 290 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1570 0 0 {name=MN7b L=6 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1540 0 1 {name=l153 lab=xgen}
C {devices/lab_pin.sym} 530 1570 0 0 {name=l154 lab=ibias}
C {devices/lab_pin.sym} 570 1600 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 570 1570 0 1 {name=l156 lab=vss}
T {PMOS MIRROR} 1500 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -250 0 0 {name=MPG L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l157 lab=vcasp}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l158 lab=vcasp}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l160 lab=vdd}
T {weak diode, leaves 0.25 V on MPB} 1540 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 50 0 0 {name=MPB0 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l161 lab=xp0}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l162 lab=vgp}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l164 lab=vdd}
T {L=2 for matching, VDSAT 0.1 V} 1540 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 250 0 0 {name=MPC0 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l165 lab=vgp}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l166 lab=vcasp}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l167 lab=xp0}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l168 lab=vdd}
T {cascode, VDSAT 0.07 V} 1540 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 50 0 0 {name=MPB1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 80 0 1 {name=l169 lab=xp1}
C {devices/lab_pin.sym} 1830 50 0 0 {name=l170 lab=vgp}
C {devices/lab_pin.sym} 1870 20 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1870 50 0 1 {name=l172 lab=vdd}
T {L=2 for matching, VDSAT 0.1 V} 1790 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 250 0 0 {name=MPC1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 280 0 1 {name=l173 lab=ibp_rep}
C {devices/lab_pin.sym} 1830 250 0 0 {name=l174 lab=vcasp}
C {devices/lab_pin.sym} 1870 220 0 1 {name=l175 lab=xp1}
C {devices/lab_pin.sym} 1870 250 0 1 {name=l176 lab=vdd}
T {cascode, VDSAT 0.07 V} 1790 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 50 0 0 {name=MPB2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 80 0 1 {name=l177 lab=xp2}
C {devices/lab_pin.sym} 2080 50 0 0 {name=l178 lab=vgp}
C {devices/lab_pin.sym} 2120 20 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l180 lab=vdd}
T {L=2 for matching, VDSAT 0.1 V} 2040 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MPC2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l181 lab=ibp_ncas}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l182 lab=vcasp}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l183 lab=xp2}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l184 lab=vdd}
T {cascode, VDSAT 0.07 V} 2040 175 0 0 0.2 0.2 {}
T {WIRE LOADS} 1500 450 0 0 0.4 0.4 {}
C {devices/capa.sym} 1600 600 0 0 {name=Cw1 m=1 value=20f}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l185 lab=ibias}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 1720 600 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l187 lab=ibn_inv}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 1840 600 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 1840 570 0 1 {name=l189 lab=ibn_noninv}
C {devices/lab_pin.sym} 1840 630 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 1960 600 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 1960 570 0 1 {name=l191 lab=ibn_out}
C {devices/lab_pin.sym} 1960 630 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 2080 600 0 0 {name=Cw5 m=1 value=20f}
C {devices/lab_pin.sym} 2080 570 0 1 {name=l193 lab=ibn_vcm}
C {devices/lab_pin.sym} 2080 630 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 2200 600 0 0 {name=Cw6 m=1 value=20f}
C {devices/lab_pin.sym} 2200 570 0 1 {name=l195 lab=ibp_rep}
C {devices/lab_pin.sym} 2200 630 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 2320 600 0 0 {name=Cw7 m=1 value=20f}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l197 lab=ibp_ncas}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 2440 600 0 0 {name=Cw8 m=1 value=20f}
C {devices/lab_pin.sym} 2440 570 0 1 {name=l199 lab=ibn_pcas}
C {devices/lab_pin.sym} 2440 630 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 1600 800 0 0 {name=Cw9 m=1 value=10f}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l201 lab=vgp}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 1720 800 0 0 {name=Cw10 m=1 value=20f}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l203 lab=vcasp}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l204 lab=vss}
T {P-CASCODE BIAS FILTER} 1500 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CF1 model=cap_mim_m3_1 W=63.2 L=63.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 1 {name=l205 lab=ibn_pcas}
C {devices/lab_pin.sym} 1600 1130 0 1 {name=l206 lab=vdd}
T {8 pF to vdd puts the line's pole near 0.6 MHz with the 31 uS of the diode in rep, so this leg's noise falls below the core's own in the null sample} 1540 1025 0 0 0.2 0.2 {}
T {4 uA slews it to within 1 mV in 3.8 us from power-up at ss_cold. A larger one gains little and starts slower.} 1540 1045 0 0 0.2 0.2 {}
T {POWER-DOWN} 1500 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MD0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l301 lab=ibias}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l302 lab=power_down}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1620 1450 0 1 {name=l304 lab=vss}
T {sinks the host's 10 uA in power-down with about 11 mV across at tt, far below the mirror's threshold} 1540 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 1450 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1420 0 1 {name=l305 lab=ibp_rep}
C {devices/lab_pin.sym} 1830 1450 0 0 {name=l306 lab=power_down}
C {devices/lab_pin.sym} 1870 1480 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1870 1450 0 1 {name=l308 lab=vss}
T {MD1 and MD2 only discharge the replica's gate lines, so they are narrow, and L=0.5 keeps their leakage in pA while PD is low} 1790 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1450 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1420 0 1 {name=l309 lab=ibp_ncas}
C {devices/lab_pin.sym} 2080 1450 0 0 {name=l310 lab=power_down}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MU0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l313 lab=vgp}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l314 lab=power_down_b}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1850 1700 0 0 {name=MU1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1730 0 1 {name=l317 lab=vcasp}
C {devices/lab_pin.sym} 1830 1700 0 0 {name=l318 lab=power_down_b}
C {devices/lab_pin.sym} 1870 1670 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 1870 1700 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=MU2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1730 0 1 {name=l321 lab=ibn_inv}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l322 lab=power_down_b}
C {devices/lab_pin.sym} 2120 1670 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 2120 1700 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2350 1700 0 0 {name=MU3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 1730 0 1 {name=l325 lab=ibn_noninv}
C {devices/lab_pin.sym} 2330 1700 0 0 {name=l326 lab=power_down_b}
C {devices/lab_pin.sym} 2370 1670 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 2370 1700 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1700 0 0 {name=MU4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1730 0 1 {name=l329 lab=ibn_out}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l330 lab=power_down_b}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 2620 1700 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2850 1700 0 0 {name=MU5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 1730 0 1 {name=l333 lab=ibn_vcm}
C {devices/lab_pin.sym} 2830 1700 0 0 {name=l334 lab=power_down_b}
C {devices/lab_pin.sym} 2870 1670 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 2870 1700 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1700 0 0 {name=MU6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1730 0 1 {name=l337 lab=ibn_pcas}
C {devices/lab_pin.sym} 3080 1700 0 0 {name=l338 lab=power_down_b}
C {devices/lab_pin.sym} 3120 1670 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 3120 1700 0 1 {name=l340 lab=vdd}
T {Standard-Vt and L=0.5, so that they leak only pA into the lines while PD is low. Each line is let go by its mirror at once, so they move only its gate charge.} 1540 1605 0 0 0.2 0.2 {}
