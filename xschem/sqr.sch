v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=vpos}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=vneg}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=init_bias}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=init_bias_b}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=intg}
C {devices/ipin.sym} -600 -440 0 0 {name=p9 lab=intg_b}
C {devices/ipin.sym} -600 -420 0 0 {name=p10 lab=vncas}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=vpcas}
C {devices/iopin.sym} -600 -380 0 0 {name=p12 lab=vint}
C {devices/iopin.sym} -600 -360 0 0 {name=p13 lab=vdump}
C {devices/ipin.sym} -600 -340 0 0 {name=p14 lab=dump}
C {devices/ipin.sym} -600 -320 0 0 {name=p15 lab=dump_b}
C {devices/ipin.sym} -600 -300 0 0 {name=p16 lab=null_sink}
C {devices/ipin.sym} -600 -280 0 0 {name=p17 lab=null_sink_b}
C {devices/iopin.sym} -600 -260 0 0 {name=p18 lab=isink}
C {devices/iopin.sym} -600 -240 0 0 {name=p19 lab=x}
C {devices/iopin.sym} -600 -220 0 0 {name=p20 lab=a2}
C {devices/iopin.sym} -600 -200 0 0 {name=p21 lab=iout}
T {mirror gate, output stack and output brought out for the benches' margin probes} -560 -225 0 0 0.2 0.2 {}
T {GATE BIAS AND COUPLING} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=30.6 L=30.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=vpos}
T {Cc, 5.7 x Cgate, kc 0.85 sets K} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l3 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l4 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {pseudo-resistor, 300 Gohm, corner 0.2 Hz} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 0 {name=M2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l8 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l9 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {second half, back to back} 360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l11 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l12 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l14 sig_type=std_logic lab=vss}
T {init switch, small for little injection} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l16 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {lvt half, conducts near VB at 1.62 V} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C2 model=cap_mim_m3_1 W=30.6 L=30.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l19 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l20 sig_type=std_logic lab=vneg}
T {Cc, matched} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=M5 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l21 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l22 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l23 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pseudo-resistor, matched} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l25 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l26 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l27 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {second half, back to back} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l29 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l30 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l31 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {init switch, matched} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l33 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l35 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {lvt half, conducts near VB at 1.62 V} 660 -120 0 0 0.2 0.2 {}
T {SQUARER PAIR} 1300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M9 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l38 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pair, 60 um2 for matching, W/L for K} 1360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M10 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l41 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l42 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pair, matched} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -150 0 0 {name=M11 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -180 0 1 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1430 -150 0 0 {name=l46 sig_type=std_logic lab=vncas}
C {devices/lab_pin.sym} 1470 -120 0 1 {name=l47 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1470 -150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode, wide for VDSAT 0.08 V} 1510 -170 0 0 0.2 0.2 {}
T {PMOS MIRROR} 1300 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1000 0 0 {name=M12 L=4.5 W=112 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l49 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {mirror, W/L 25 so the diode and the output keep 50 mV at ff_cold; the null takes its mismatch out} 1360 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -800 0 0 {name=M13 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l54 sig_type=std_logic lab=vpcas}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l55 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {cascode, wide for low VDSAT, L=1 for gain} 1360 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -1000 0 0 {name=M14 L=4.5 W=112 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l57 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l58 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {mirror output, matched} 1760 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -800 0 0 {name=M15 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l61 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l62 sig_type=std_logic lab=vpcas}
C {devices/lab_pin.sym} 1720 -830 0 1 {name=l63 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1720 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {output cascode, matched} 1760 -820 0 0 0.2 0.2 {}
T {OUTPUT STEERING} 2100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l65 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l66 sig_type=std_logic lab=intg}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l67 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {steering, 9 mV drop at 4 uA} 2160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -450 0 0 {name=M17 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l69 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l70 sig_type=std_logic lab=intg_b}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l71 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {lvt half, 2x W for mobility} 2160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l73 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l74 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l75 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {dump side, same as vint side} 2460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -450 0 0 {name=M19 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l77 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l78 sig_type=std_logic lab=dump_b}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l79 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {dump side, same as vint side} 2460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l81 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l82 sig_type=std_logic lab=null_sink}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l83 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {null path to the sink drain, same as the steering} 2460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -150 0 0 {name=M21 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l85 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l86 sig_type=std_logic lab=null_sink_b}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l87 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {lvt half} 2460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l89 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l90 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l91 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {midpoint set with the gate, as the init switch} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l93 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l94 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l95 sig_type=std_logic lab=gp_pr}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l97 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l98 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l99 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l100 sig_type=std_logic lab=vss}
T {so a power-down leaves no history in it} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l101 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l102 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l103 sig_type=std_logic lab=gn_pr}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l104 sig_type=std_logic lab=vdd}
