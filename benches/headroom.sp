* kenit headroom: core with its bias, vcm_rst and follower through one signal window of 150 mV bursts
.include spice/follower.sp

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas bias
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst vcm

* CONTROLS: gate bias init to 2 us, integrator reset to 3 us, one 30 us window
.param tsig=3u twin=30u
vinit init 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vinit_b init_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst rst 0 pwl(0 {vdd} {tsig} {vdd} {tsig+1n} 0)
vrst_b rst_b 0 pwl(0 0 {tsig} 0 {tsig+1n} {vdd})
vintg intg 0 pwl(0 0 {tsig} 0 {tsig+1n} {vdd} {tsig+twin} {vdd} {tsig+twin+1n} 0)
vintg_b intg_b 0 pwl(0 {vdd} {tsig} {vdd} {tsig+1n} 0 {tsig+twin} 0 {tsig+twin+1n} {vdd})

* SPLITTER OUTPUTS: the ideal antiphase echo at the splitter's own DC level, ten bursts
.param amp=0.15
bburst echo 0 v = (time >= tsig && time < tsig + 30u) ?
+ amp*exp(-1e6*(time - tsig - 3u*floor((time - tsig)/3u)))*sin(2*pi*4e6*(time - tsig - 3u*floor((time - tsig)/3u))) : 0
bpos vpos 0 v = v(vsplit) + v(echo)
bneg vneg 0 v = v(vsplit) - v(echo)

* CORE, FOLLOWER AND ADC LOAD
xcore vdd 0 vpos vneg init init_b intg intg_b rst rst_b vcm_rst vout ibp_rep ibp_ncas ibn_pcas vint core
xfollow vdd 0 vint ibn_out vout follower
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

.options method=gear reltol=1e-7
.save v(vint) @m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat]
.tran 2n {tsig+twin} 0 5n

* NODE RANGE AND THE LEAST SATURATION MARGIN at the end of the window
.meas tran vint_start find v(vint) at={tsig - 10n}
.meas tran vint_end find v(vint) at={tsig + twin - 10n}
.meas tran rise_mv param='(vint_end - vint_start)*1000'
.meas tran pcas_vds find @m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] at={tsig + twin - 10n}
.meas tran pcas_vdsat find @m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] at={tsig + twin - 10n}
.meas tran sink_vds find @m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds] at={tsig + twin - 10n}
.meas tran sink_vdsat find @m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat] at={tsig + twin - 10n}
.meas tran pcas_margin_mv param='(abs(pcas_vds) - abs(pcas_vdsat))*1000'
.meas tran sink_margin_mv param='(abs(sink_vds) - abs(sink_vdsat))*1000'
.meas tran vint_margin_mv param='min(pcas_margin_mv, sink_margin_mv)'
.end
