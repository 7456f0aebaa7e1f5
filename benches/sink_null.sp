* kenit sink_null: the zero-input channel up to the end of RST1, for the settling of the current null
.include benches/channel.inc
.param amp=0
.include benches/accuracy_zero.inc

* RST1 starts 2 us before SIG, and the null is closed from 1.2 to 1.8 us into it
.param tnull_on='tsig - 0.8u' tnull_off='tsig - 0.2u' tspan=150n
.save v(xdut.null_sink) v(xdut.xcore.xrep.gs1)
.save @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xrep.xm12.msky130_fd_pr__nfet_01v8[gm]
.save @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[vth]
.save v(xdut.xcore.sink_mid)
.tran 2n {tsig} 0 {tmax}

* NULL EDGES
.meas tran null_close when v(xdut.null_sink)={vdd/2} rise=1
.meas tran null_open when v(xdut.null_sink)={vdd/2} fall=1

* SINK GATE SETTLING
* The gate starts on the init level and settles with one pole, so three samples tspan apart near the end of
* the null give the pole and the level it heads for, and the error left is taken against that level.
.meas tran gate_start find v(xdut.xcore.xrep.gs1) at={tnull_on - 5n}
.meas tran gate_1 find v(xdut.xcore.xrep.gs1) at={tnull_off - 10n - 2*tspan}
.meas tran gate_2 find v(xdut.xcore.xrep.gs1) at={tnull_off - 10n - tspan}
.meas tran gate_end find v(xdut.xcore.xrep.gs1) at={tnull_off - 10n}
.meas tran pole_ratio param='abs((gate_end - gate_2)/(gate_2 - gate_1))'
.meas tran tau_ns param='-tspan/ln(pole_ratio)*1e9'
.meas tran gate_final param='gate_end + (gate_end - gate_2)*pole_ratio/(1 - pole_ratio)'
.meas tran start_error_mv param='(gate_start - gate_final)*1000'
.meas tran end_error_mv param='(gate_end - gate_final)*1000'
.meas tran leftover_pct param='abs(end_error_mv/start_error_mv)*100'

* SINK AT THE END OF THE NULL
.meas tran gm_1 find @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[gm] at={tnull_off - 10n}
.meas tran gm_2 find @m.xdut.xcore.xrep.xm12.msky130_fd_pr__nfet_01v8[gm] at={tnull_off - 10n}
.meas tran sink_gm_us param='(gm_1 + gm_2)*1e6'
.meas tran sink_vdsat find @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[vdsat] at={tnull_off - 10n}
.meas tran sink_vth find @m.xdut.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[vth] at={tnull_off - 10n}
.meas tran sink_vod_mv param='(gate_end - sink_vth)*1000'
.meas tran sink_vds find v(xdut.xcore.sink_mid) at={tnull_off - 10n}
.meas tran sink_own_margin_mv param='(sink_vds - sink_vdsat)*1000'
.end
