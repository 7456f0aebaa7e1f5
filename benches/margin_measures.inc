* Saturation margin on the integrating node at the HOLD1 sample
* The node is highest at the end of SIG, where the mirror's output stack and the sink's cascode
* have the least VDS. VDS is read from the core's nets. The extracted core's devices are
* renumbered, so VDSAT comes from a twin of each device, of the same size and driven by copies of
* its terminal voltages. A twin's own mismatch moves VDSAT by under 2 mV.
emirror_s twin_mirror_s 0 vdd 0 1
emirror_g twin_mirror_g 0 xdut.xcore.mirror_gate 0 1
emirror_d twin_mirror_d 0 xdut.xcore.mirror_mid 0 1
xtwin_mirror twin_mirror_d twin_mirror_g twin_mirror_s twin_mirror_s sky130_fd_pr__pfet_01v8_lvt L=4.5 W=112 nf=1
epcas_g twin_pcas_g 0 xdut.ibn_pcas 0 1
epcas_d twin_pcas_d 0 xdut.xcore.iout 0 1
xtwin_pcas twin_pcas_d twin_pcas_g twin_mirror_d twin_mirror_s sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=1
esink_d twin_sink_d 0 xdut.xcore.isink 0 1
esink_g twin_sink_g 0 xdut.ibp_ncas 0 1
esink_s twin_sink_s 0 xdut.xcore.sink_mid 0 1
xtwin_sink twin_sink_d twin_sink_g twin_sink_s 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
.save v(vdd) v(xdut.xcore.mirror_mid) v(xdut.xcore.iout) v(xdut.xcore.isink) v(xdut.xcore.sink_mid)
.save @m.xtwin_mirror.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtwin_pcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xtwin_sink.msky130_fd_pr__nfet_01v8[vdsat]

.meas tran vdd_end find v(vdd) at={tsample1}
.meas tran mirror_mid_end find v(xdut.xcore.mirror_mid) at={tsample1}
.meas tran iout_end find v(xdut.xcore.iout) at={tsample1}
.meas tran isink_end find v(xdut.xcore.isink) at={tsample1}
.meas tran sink_mid_end find v(xdut.xcore.sink_mid) at={tsample1}
.meas tran mirror_vdsat find @m.xtwin_mirror.msky130_fd_pr__pfet_01v8_lvt[vdsat] at={tsample1}
.meas tran pcas_vdsat find @m.xtwin_pcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] at={tsample1}
.meas tran sink_vdsat find @m.xtwin_sink.msky130_fd_pr__nfet_01v8[vdsat] at={tsample1}
.meas tran mirror_margin_mv param='(vdd_end - mirror_mid_end - abs(mirror_vdsat))*1000'
.meas tran pcas_margin_mv param='(mirror_mid_end - iout_end - abs(pcas_vdsat))*1000'
.meas tran sink_margin_mv param='(isink_end - sink_mid_end - abs(sink_vdsat))*1000'
.meas tran vint_margin_mv param='min(min(mirror_margin_mv, pcas_margin_mv), sink_margin_mv)'
