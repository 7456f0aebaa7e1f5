v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=vsplit}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=vcm_rst}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=vcm_fb}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=power_down}
T {DIVIDER} 0 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -350 0 0 {name=R1 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l1 lab=divider_vdd}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l2 lab=top}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l3 lab=vss}
T {50 um each, 8.8 uA at 1.8 V, low in impedance so that a kick is gone within a few microseconds} 40 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -250 0 0 {name=R2 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l4 lab=top}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 lab=tapref}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -150 0 0 {name=R3 L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l7 lab=tapref}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l8 lab=tapsplit}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l9 lab=vss}
T {keep R3 + R4 at 100 um} 40 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -50 0 0 {name=R4 L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l10 lab=tapsplit}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l12 lab=vss}
T {vsplit = VDD * R4 / 200 um = 0.28 VDD, centre of the splitter OTA window at every corner} 40 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 -300 0 0 {name=R5 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 -330 0 1 {name=l13 lab=tapref}
C {devices/lab_pin.sym} 350 -270 0 1 {name=l14 lab=vref}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l15 lab=vss}
T {no DC current} 290 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -300 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -330 0 1 {name=l16 lab=vref}
C {devices/lab_pin.sym} 550 -270 0 1 {name=l17 lab=vss}
T {10 pF, tau 1.0 us} 490 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 -50 0 0 {name=R6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 -80 0 1 {name=l18 lab=tapsplit}
C {devices/lab_pin.sym} 350 -20 0 1 {name=l19 lab=vsplit}
C {devices/lab_pin.sym} 330 -50 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -50 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -80 0 1 {name=l21 lab=vsplit}
C {devices/lab_pin.sym} 550 -20 0 1 {name=l22 lab=vss}
T {10 pF, tau 1.0 us} 490 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 200 0 0 {name=R7 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 170 0 1 {name=l23 lab=tapref}
C {devices/lab_pin.sym} 350 230 0 1 {name=l24 lab=vbuf}
C {devices/lab_pin.sym} 330 200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 200 0 0 {name=C5 model=cap_mim_m3_1 W=49.5 L=49.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 170 0 1 {name=l26 lab=vbuf}
C {devices/lab_pin.sym} 550 230 0 1 {name=l27 lab=vss}
T {5 pF, tau 0.3 us: the kick of each reset decays below 10 uV within the 2 us reset} 490 125 0 0 0.2 0.2 {}
T {The buffer takes vref from its own filter, so the kick of its input pair at a reset} 250 320 0 0 0.2 0.2 {}
T {stays off the vref port.} 250 340 0 0 0.2 0.2 {}
T {TAIL BIAS} 800 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -350 0 0 {name=MP1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l31 lab=vdd}
T {L=2 for matching} 840 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -350 0 0 {name=MP2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1170 -320 0 1 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l33 lab=ibias}
C {devices/lab_pin.sym} 1170 -380 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1170 -350 0 1 {name=l35 lab=vdd}
T {copy of MP1} 1090 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -150 0 0 {name=MN1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -180 0 1 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 1170 -120 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1170 -150 0 1 {name=l39 lab=vss}
T {VDSAT 0.1 V at 10 uA} 1090 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MN2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l40 lab=tail}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l43 lab=vss}
T {3 copies, 30 uA tail} 1340 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MN3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l44 lab=tail}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MN4 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l48 lab=tail}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l49 lab=nbias}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l51 lab=vss}
T {BUFFER} 800 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN10 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l52 lab=mirror}
C {devices/lab_pin.sym} 880 400 0 0 {name=l53 lab=vbuf}
C {devices/lab_pin.sym} 920 430 0 1 {name=l54 lab=tail}
C {devices/lab_pin.sym} 920 400 0 1 {name=l55 lab=vss}
T {weak inversion for gm, short for a small kick} 840 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 400 0 0 {name=MN11 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1170 370 0 1 {name=l56 lab=vcm_rst}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l57 lab=vcm_fb}
C {devices/lab_pin.sym} 1170 430 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 1170 400 0 1 {name=l59 lab=vss}
T {matches MN10} 1090 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MP10 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l60 lab=mirror}
C {devices/lab_pin.sym} 880 200 0 0 {name=l61 lab=mirror}
C {devices/lab_pin.sym} 920 170 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 920 200 0 1 {name=l63 lab=vdd}
T {L=2 for gain, mirror pole far out} 840 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 200 0 0 {name=MP11 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1170 230 0 1 {name=l64 lab=vcm_rst}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} 1170 170 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1170 200 0 1 {name=l67 lab=vdd}
T {matches MP10} 1090 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 300 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 270 0 1 {name=l68 lab=vcm_rst}
C {devices/lab_pin.sym} 1450 330 0 1 {name=l69 lab=vss}
T {2 x 10 pF, dominant pole} 1390 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l70 lab=vcm_rst}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l71 lab=vss}
T {WIRE LOADS} 800 550 0 0 0.4 0.4 {}
C {devices/capa.sym} 900 700 0 0 {name=Cw1 m=1 value=20f}
C {devices/lab_pin.sym} 900 670 0 1 {name=l72 lab=ibias}
C {devices/lab_pin.sym} 900 730 0 1 {name=l73 lab=vss}
C {devices/capa.sym} 1020 700 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l74 lab=vref}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l75 lab=vss}
C {devices/capa.sym} 1140 700 0 0 {name=Cw3 m=1 value=20f}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l76 lab=vsplit}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l77 lab=vss}
C {devices/capa.sym} 1260 700 0 0 {name=Cw4 m=1 value=20f}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l78 lab=vcm_rst}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l79 lab=vss}
C {devices/capa.sym} 1380 700 0 0 {name=Cw5 m=1 value=20f}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l80 lab=vcm_fb}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l81 lab=vss}
C {devices/capa.sym} 1500 700 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l82 lab=tail}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l83 lab=vss}
C {devices/capa.sym} 1620 700 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l84 lab=mirror}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l85 lab=vss}
C {devices/capa.sym} 1740 700 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 1740 730 0 1 {name=l87 lab=vss}
C {devices/capa.sym} 1860 700 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 1860 670 0 1 {name=l88 lab=vbuf}
C {devices/lab_pin.sym} 1860 730 0 1 {name=l89 lab=vss}
T {POWER-DOWN} -200 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1050 0 0 {name=MS0 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1080 0 1 {name=l90 lab=divider_vdd}
C {devices/lab_pin.sym} -120 1050 0 0 {name=l91 lab=power_down}
C {devices/lab_pin.sym} -80 1020 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} -80 1050 0 1 {name=l93 lab=vdd}
T {opens the divider. Standard-Vt and L=0.5 leak under 30 pA off at ff_hot, and W=40 gives 300 ohm at ss_cold, 0.15% of the string, so the taps drop about 1 mV} -160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MD0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 1 {name=l94 lab=vcm_rst}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l95 lab=power_down}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l97 lab=vss}
T {pulls vcm_rst, its 20 pF and Cout through the closed reset switch below 10 mV within 0.2 us at tt, and leaks only pA onto vcm_rst while PD is low} 340 980 0 0 0.2 0.2 {}
