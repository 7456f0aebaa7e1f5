* Step, residual and drift of the held output, from the timeline of channel.inc
* Residual and drift are magnitudes, so an error of either sign counts against its limit.

* HELD RESULTS
.meas tran vout_sig find v(vout) at={tsample1}
.meas tran vout_ref find v(vout) at={tsample2}
.meas tran step_mv param='(vout_sig - vout_ref)*1000'
.meas tran residual_mv param='abs(step_mv)'

* WINDOW DRIFT, from the end of each reset to its held value
.meas tran vout_sig_start find v(vout) at={tsig - 50n}
.meas tran vout_ref_start find v(vout) at={trst2 - 50n}
.meas tran drift_sig_mv param='(vout_sig - vout_sig_start)*1000'
.meas tran drift_ref_mv param='(vout_ref - vout_ref_start)*1000'
.meas tran drift_mv param='max(abs(drift_sig_mv), abs(drift_ref_mv))'
