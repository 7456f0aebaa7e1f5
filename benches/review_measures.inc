* Design review figures of the channel benches
.save v(xdut.vint) v(xdut.vcm_rst) v(xdut.rst_int)
.save i(v.xdut.vdump_meter)
.save @m.xdut.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat]

* RESET LEVELS at both releases (R4)
.meas tran vcm_rst1 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=1
.meas tran vcm_rst2 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=2
.meas tran vcm_rst_diff_uv param='(vcm_rst1 - vcm_rst2)*1e6'

* FOLLOWER ERROR at the end of SIG (R3)
.meas tran vint_end find v(xdut.vint) at={tsample1}
.meas tran follower_error_mv param='(vout_sig - vint_end)*1000'

* SATURATION MARGIN on the integrating node (R9)
* The node is highest at the end of SIG, where the mirror's output stack and the sink's
* cascode have the least VDS.
.meas tran mirror_vds find @m.xdut.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] at={tsample1}
.meas tran mirror_vdsat find @m.xdut.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat] at={tsample1}
.meas tran pcas_vds find @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] at={tsample1}
.meas tran pcas_vdsat find @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] at={tsample1}
.meas tran sink_vds find @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds] at={tsample1}
.meas tran sink_vdsat find @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat] at={tsample1}
.meas tran mirror_margin_mv param='(abs(mirror_vds) - abs(mirror_vdsat))*1000'
.meas tran pcas_margin_mv param='(abs(pcas_vds) - abs(pcas_vdsat))*1000'
.meas tran sink_margin_mv param='(abs(sink_vds) - abs(sink_vdsat))*1000'
.meas tran vint_margin_mv param='min(min(mirror_margin_mv, pcas_margin_mv), sink_margin_mv)'

* CURRENT NULL: sink minus mirror current at the end of RST1, as the dump path carries it
.meas tran null_current find i(v.xdut.vdump_meter) at={tsig - 50n}
.meas tran null_error_na param='null_current*1e9'
