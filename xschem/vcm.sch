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
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=precharge}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=precharge_b}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=precharge_rail}
C {devices/ipin.sym} -200 -180 0 0 {name=p12 lab=precharge_rail_b}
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
T {PRECHARGE} 800 900 0 0 0.4 0.4 {}
T {A copy of the divider for each filter, closed for the first microsecond of the wake. Each copy is the divider's own resistors, five of each in parallel,} 800 930 0 0 0.2 0.2 {}
T {so its tap lands on tapref or tapsplit. The resistor arrays are written R20[4:0] rather than with mult, which the kit's resistor models do not apply.} 800 950 0 0 0.2 0.2 {}
T {The gates open before the rail switches, and the top rail switch before the bottom one, so the open string rests near VSS and the lvt PMOS of each gate stays off.} 800 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MP20 L=0.35 W=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l99 lab=ref_top}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l100 lab=precharge_rail_b}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1200 0 0 {name=R20[4:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l103 lab=ref_top}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l104 lab=ref_upper}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1300 0 0 {name=R21[4:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l106 lab=ref_upper}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l107 lab=ref_tap}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1400 0 0 {name=R22[4:0] L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l109 lab=ref_tap}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l110 lab=ref_lower}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1500 0 0 {name=R23[4:0] L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l112 lab=ref_lower}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l113 lab=ref_bottom}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MN21 L=0.5 W=5 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l115 lab=ref_bottom}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l116 lab=precharge_rail}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1300 0 0 {name=MN20 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 1270 0 1 {name=l119 lab=ref_tap}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l120 lab=precharge}
C {devices/lab_pin.sym} 1370 1330 0 1 {name=l121 lab=vref}
C {devices/lab_pin.sym} 1370 1300 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 1300 0 0 {name=MP21 L=0.35 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 1270 0 1 {name=l123 lab=ref_tap}
C {devices/lab_pin.sym} 1530 1300 0 0 {name=l124 lab=precharge_b}
C {devices/lab_pin.sym} 1570 1330 0 1 {name=l125 lab=vref}
C {devices/lab_pin.sym} 1570 1300 0 1 {name=l126 lab=vdd}
T {standard-Vt, because lvt leaks 0.1 uA/um at ff_hot with the open string across it. 180 um against the 70 um NMOS below puts the tap within 1 mV of tapref} 860 1020 0 0 0.2 0.2 {}
T {40 kohm at tt, about 100 ns on the 10 pF, ten time constants in the first microsecond} 1140 1190 0 0 0.2 0.2 {}
T {L=0.5 to leak little, 70 um against the PMOS above} 860 1680 0 0 0.2 0.2 {}
T {lvt gate, which conducts at mid-rail at ss, -20 C and 1.62 V. Small, so that it injects little as it opens} 1310 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MP22 L=0.35 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l127 lab=split_top}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l128 lab=precharge_rail_b}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1200 0 0 {name=R24[4:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l131 lab=split_top}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l132 lab=split_upper}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1300 0 0 {name=R25[4:0] L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1270 0 1 {name=l134 lab=split_upper}
C {devices/lab_pin.sym} 2000 1330 0 1 {name=l135 lab=split_middle}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1400 0 0 {name=R26[4:0] L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1370 0 1 {name=l137 lab=split_middle}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l138 lab=split_tap}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1500 0 0 {name=R27[4:0] L=56 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l140 lab=split_tap}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l141 lab=split_bottom}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MN23 L=0.5 W=5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l143 lab=split_bottom}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l144 lab=precharge_rail}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 1300 0 0 {name=MN22 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2270 1270 0 1 {name=l147 lab=split_tap}
C {devices/lab_pin.sym} 2230 1300 0 0 {name=l148 lab=precharge}
C {devices/lab_pin.sym} 2270 1330 0 1 {name=l149 lab=vsplit}
C {devices/lab_pin.sym} 2270 1300 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 1300 0 0 {name=MP23 L=0.35 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2470 1270 0 1 {name=l151 lab=split_tap}
C {devices/lab_pin.sym} 2430 1300 0 0 {name=l152 lab=precharge_b}
C {devices/lab_pin.sym} 2470 1330 0 1 {name=l153 lab=vsplit}
C {devices/lab_pin.sym} 2470 1300 0 1 {name=l154 lab=vdd}
T {120 um against the 100 um NMOS below puts the tap within 1 mV of tapsplit} 1760 1020 0 0 0.2 0.2 {}
T {tap between R26 and R27} 2040 1190 0 0 0.2 0.2 {}
T {the larger share, because the tap sits low in the string} 1760 1680 0 0 0.2 0.2 {}
T {same gate as for vref} 2210 1220 0 0 0.2 0.2 {}
