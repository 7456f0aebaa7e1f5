* Design review figures of the channel benches
.save v(xdut.vint) v(xdut.vcm_rst) v(xdut.rst_int)
.save i(vdump_meter)

* RESET LEVELS at both releases (R4)
.meas tran vcm_rst1 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=1
.meas tran vcm_rst2 find v(xdut.vcm_rst) when v(xdut.rst_int)={vdd/2} fall=2
.meas tran vcm_rst_diff_uv param='(vcm_rst1 - vcm_rst2)*1e6'

* FOLLOWER ERROR at the end of SIG (R3)
.meas tran vint_end find v(xdut.vint) at={tsample1}
.meas tran follower_error_mv param='(vout_sig - vint_end)*1000'

* SATURATION MARGIN on the integrating node (R9)
.include benches/margin_measures.inc

* CURRENT NULL: sink minus mirror current as the dump path carries it. At the end of RST1 the
* stack is still recovering from the break-before-make gaps around the null, so the held error
* is read as its mean over HOLD1.
.meas tran null_current find i(vdump_meter) at={tsig - 50n}
.meas tran null_end_rst1_na param='null_current*1e9'
.meas tran null_hold1 avg i(vdump_meter) from={tsig + 30.2u} to={tsample1}
.meas tran null_error_na param='null_hold1*1e9'
