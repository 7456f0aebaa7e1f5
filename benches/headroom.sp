* kenit headroom: whole channel with 150 mV bursts, stopped after the HOLD1 sample
.include benches/channel.inc
.include benches/accuracy.inc
.save v(vout)
.tran 2n {tsample1 + 10n} 0 {tmax}

* SIGNAL RESULT AND NODE MARGIN at the HOLD1 sample
.meas tran vout_sig find v(vout) at={tsample1}
.include benches/margin_measures.inc
.end
