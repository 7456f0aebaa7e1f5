* kenit early start: zero with a START 2 us after the RST_N release, then the normal START after DONE
.include benches/channel.inc
.param amp=0 early=1
.include benches/accuracy.inc
.save v(vout) v(done) v(xdut.intg)
.tran 2n {tstop} 0 {tmax}

* RESIDUAL AND DRIFT of the measurement that the normal START begins
.include benches/window_measures.inc
.include benches/review_measures.inc

* SEQUENCE: DONE rises once, 10 us after the RST_N release, and the signal window starts where
* the normal START puts it
.meas tran done_rise when v(done)={vdd/2} rise=1
.meas tran done_rise_us param='done_rise*1e6'
.meas tran intg_rise when v(xdut.intg)={vdd/2} rise=1
.meas tran sig_start_error_ns param='(intg_rise - tsig)*1e9'
.end
