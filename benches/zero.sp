* kenit zero: whole channel with no echo, both windows idle
.include benches/channel.inc
.param amp=0
.options method=gear reltol=1e-4
.save v(vout) v(xdut.vcm_rst) v(xdut.rst_int) i(vsupply)
.tran 2n {tstop} 0 5n

* RESIDUAL AND DRIFT
.include benches/window_measures.inc

* RESET LEVELS at both releases (R4)
.meas tran vcm_rst1 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=1
.meas tran vcm_rst2 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=2
.meas tran vcm_rst_diff_uv param='(vcm_rst1 - vcm_rst2)*1e6'
.end
