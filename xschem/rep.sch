v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=vpos}
C {devices/ipin.sym} -600 -360 0 0 {name=p13 lab=vneg}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=init_bias}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=init_bias_b}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=intg}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=intg_b}
C {devices/iopin.sym} -600 -460 0 0 {name=p8 lab=ibp_rep}
C {devices/iopin.sym} -600 -440 0 0 {name=p9 lab=ibp_ncas}
C {devices/iopin.sym} -600 -420 0 0 {name=p10 lab=ibn_pcas}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=vint}
C {devices/iopin.sym} -600 -380 0 0 {name=p12 lab=vdump}
C {devices/ipin.sym} -600 -340 0 0 {name=p14 lab=dump}
C {devices/ipin.sym} -600 -320 0 0 {name=p15 lab=dump_b}
C {devices/ipin.sym} -600 -300 0 0 {name=p16 lab=null_sink}
C {devices/ipin.sym} -600 -280 0 0 {name=p17 lab=null_sink_b}
C {devices/iopin.sym} -600 -260 0 0 {name=p18 lab=isink}
C {devices/iopin.sym} -600 -240 0 0 {name=p19 lab=ds}
T {sink drain brought out for the benches' margin probe} -560 -245 0 0 0.2 0.2 {}
T {SINK GATE BIAS AND COUPLING} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=vpos}
T {half of Cc to each splitter output: the sink gate follows their common mode, so any common-mode drift of the splitter reaches pair and sink alike} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -600 0 0 {name=C3 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -630 0 1 {name=l3 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} -200 -570 0 1 {name=l4 sig_type=std_logic lab=vneg}
T {other half of Cc} -140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l5 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l6 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l7 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {init switch, small for little injection} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l9 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l10 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l11 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt half, conducts near VB at 1.62 V} 660 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l13 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 sig_type=std_logic lab=null_sink}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l15 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {null switch, the init switch's size, so both gates see one injection} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l17 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l18 sig_type=std_logic lab=null_sink_b}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l19 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt half} 960 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C2 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l21 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l22 sig_type=std_logic lab=vpos}
T {half of Cc, matched} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -250 0 0 {name=C4 model=cap_mim_m3_1 W=21.6 L=21.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -280 0 1 {name=l23 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} -200 -220 0 1 {name=l24 sig_type=std_logic lab=vneg}
T {other half of Cc} -140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l25 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l26 sig_type=std_logic lab=init_bias}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l27 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {init switch, matched} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l29 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=init_bias_b}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {lvt half, conducts near VB at 1.62 V} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l33 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l34 sig_type=std_logic lab=null_sink}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l35 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {null switch, matched} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=M24 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l37 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l38 sig_type=std_logic lab=null_sink_b}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l39 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {lvt half} 960 -120 0 0 0.2 0.2 {}
T {REPLICA AND SINK} 1300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=M9 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l41 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l42 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {replica diode, copy of one pair device} 1360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M10 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l45 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l46 sig_type=std_logic lab=ibp_rep}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {second copy, 2 uA each as in the pair} 1660 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M11 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l49 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l50 sig_type=std_logic lab=gs1}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sink, matched to the pair} 1360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M12 L=13.1 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l53 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l54 sig_type=std_logic lab=gs2}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sink, matched to the pair} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -150 0 0 {name=M13 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -180 0 1 {name=l57 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 1430 -150 0 0 {name=l58 sig_type=std_logic lab=ibp_ncas}
C {devices/lab_pin.sym} 1470 -120 0 1 {name=l59 sig_type=std_logic lab=ds}
C {devices/lab_pin.sym} 1470 -150 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode, same as the pair cascode} 1510 -170 0 0 0.2 0.2 {}
T {CASCODE BIAS} 2100 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1000 0 0 {name=M14 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l61 sig_type=std_logic lab=ibp_ncas}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l62 sig_type=std_logic lab=ibp_ncas}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=l63 sig_type=std_logic lab=ncas_low}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l64 sig_type=std_logic lab=vss}
T {copy of the NMOS cascode, same density} 2160 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -800 0 0 {name=M15 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l65 sig_type=std_logic lab=ncas_low}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l66 sig_type=std_logic lab=ncas_low}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wide lvt diode sets the pair drain near 0.5 V} 2160 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1000 0 0 {name=M16 L=2 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -970 0 1 {name=l69 sig_type=std_logic lab=ibn_pcas}
C {devices/lab_pin.sym} 2480 -1000 0 0 {name=l70 sig_type=std_logic lab=ibn_pcas}
C {devices/lab_pin.sym} 2520 -1030 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -1000 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {raised cascode gate, mirror and its output cascode near 60 mV margin each at ff_cold} 2560 -1020 0 0 0.2 0.2 {}
T {SINK STEERING} 2100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l73 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l74 sig_type=std_logic lab=intg}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l75 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {steering, 9 mV drop at 4 uA} 2160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -450 0 0 {name=M18 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l77 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l78 sig_type=std_logic lab=intg_b}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l79 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {lvt half, 2x W for mobility} 2160 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l81 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l82 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l83 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {dump side, same as vint side} 2460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -450 0 0 {name=M20 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l85 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l86 sig_type=std_logic lab=dump_b}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l87 sig_type=std_logic lab=vdump}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {dump side, same as vint side} 2460 -470 0 0 0.2 0.2 {}
