* kenit chan: whole channel, 150 mV bursts in the signal window, idle reference window
.include benches/channel.inc
.include benches/accuracy.inc
.save v(vout) v(hold) v(xdut.intg) i(vsupply)
.tran 2n {tstop} 0 {tmax}

* STEP, with the drift of each window (residual_mv is the step here, and no row reads it)
.include benches/window_measures.inc

* POWER over the measurement and while idle. The bench's bias current is drawn from VDD, so
* the supply current holds both.
.meas tran isupply avg i(vsupply) from={tsig} to={tsample2}
.meas tran power_mw param='-isupply*vdd*1000'
.meas tran isupply_idle avg i(vsupply) from={tstart - 1u} to={tstart}
.meas tran idle_power_mw param='-isupply_idle*vdd*1000'

* SEQUENCE CHECK: hold high at both samples, integration starting where the bursts do
.meas tran hold_at_sample1 find v(hold) at={tsample1}
.meas tran hold_at_sample2 find v(hold) at={tsample2}
.meas tran intg_rise when v(xdut.intg)={vdd/2} rise=1
.meas tran sig_start_error_ns param='(intg_rise - tsig)*1e9'

* DESIGN REVIEW FIGURES (R3, R4, R9)
.include benches/review_measures.inc
.end
