v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=rst_int}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=rst_int_b}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=vcm_rst}
C {devices/iopin.sym} -600 -500 0 0 {name=p6 lab=vint}
T {INTEGRATING CAPACITOR} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=vss}
T {Cout unit, 8 of them for 8.5 pF, and the drawn edges add 0.46 pF, which centres the extracted step} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l3 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Cout unit} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C3 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l5 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Cout unit} 660 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=C4 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 1 {name=l7 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 900 -470 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Cout unit} 960 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C5 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -280 0 1 {name=l9 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l10 sig_type=std_logic lab=vss}
T {Cout unit} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=C6 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l11 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Cout unit} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=C7 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l13 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Cout unit} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=C8 model=cap_mim_m3_1 W=23.06 L=23.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l15 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Cout unit} 960 -270 0 0 0.2 0.2 {}
T {RESET SWITCH} 1300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l17 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l18 sig_type=std_logic lab=rst_int}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l19 sig_type=std_logic lab=vcm_rst}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reset, tau 40 ns at ss -20 C 1.62 V} 1360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=M2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l21 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l22 sig_type=std_logic lab=rst_int_b}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l23 sig_type=std_logic lab=vcm_rst}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {reset, lvt half for 0.81 V at 1.62 V} 1360 -320 0 0 0.2 0.2 {}
