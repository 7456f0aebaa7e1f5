* kenit zero: whole channel with no echo, both windows idle
.include benches/channel.inc
.param amp=0
.options method=gear reltol=1e-4
.save v(vout) v(xdut.vint) v(xdut.vcm_rst) v(xdut.rst_int) @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat]
.tran 2n {tstop} 0 5n

* RESIDUAL AND DRIFT
.include benches/window_measures.inc

* DESIGN REVIEW FIGURES (R3, R4, R9)
.include benches/review_measures.inc
.end
