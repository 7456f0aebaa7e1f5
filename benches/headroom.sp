* kenit headroom: whole channel with 150 mV bursts, stopped after the HOLD1 sample
.include benches/channel.inc
.include benches/accuracy.inc
.save v(vout)
.tran 2n {tsample1 + 10n} 0 {tmax}

* SIGNAL RESULT AND NODE MARGIN at the HOLD1 sample
* rise_mv is the signal window's own result, the step less the reference window's, which holds no burst.
.meas tran vout_sig_start find v(vout) at={tsig - 50n}
.meas tran vout_sig find v(vout) at={tsample1}
.meas tran rise_mv param='(vout_sig - vout_sig_start)*1000'
.include benches/margin_measures.inc
.end
