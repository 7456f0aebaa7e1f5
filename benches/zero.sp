* kenit zero: whole channel with no echo, both windows idle
.include benches/channel.inc
.param amp=0
.include benches/accuracy_zero.inc
.save v(vout)
.tran 2n {tstop} 0 {tmax}

* RESIDUAL AND DRIFT
.include benches/window_measures.inc

* DESIGN REVIEW FIGURES (R3, R4, R9)
.include benches/review_measures.inc
.end
