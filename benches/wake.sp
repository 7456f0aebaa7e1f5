* kenit wake: PD high at the operating point and released with RST_N, START on DONE, two measurements of 150 mV bursts
.include benches/channel.inc
.param pd_high=1 tpd_release=500n
.include benches/accuracy.inc

* SECOND MEASUREMENT, on the timeline of the first shifted by tshift. START and the bursts come as
* Norton sources into the nodes that the first ones drive through 50 ohm and 1 kohm.
.param tshift=71u
.param tstop2={tstop + tshift}
istart2 0 start pwl(0 0 {tstart + tshift} 0 {tstart + tshift + 1n} {vdd/50} {tstart + tshift + 500n} {vdd/50}
+ {tstart + tshift + 501n} 0)
.param tsig2={tsig + tshift}
bburst2 0 vin i = (time >= tsig2 && time < tsig2 + 30u) ?
+ amp/1k*exp(-1e6*(time - tsig2 - 3u*floor((time - tsig2)/3u)))*sin(2*pi*4e6*(time - tsig2 - 3u*floor((time - tsig2)/3u))) : 0

.save v(vout) v(done)
.tran 2n {tstop2} 0 {tmax}

* WAKE: DONE after the PD release, and high when each START comes
.meas tran tdone when v(done)={vdd/2} rise=1
.meas tran wake_us param='(tdone - tpd_release)*1e6'
.meas tran done_at_start1 find v(done) at={tstart}
.meas tran done_at_start2 find v(done) at={tstart + tshift}

* STEPS of both measurements, the first against the second as a magnitude
.meas tran vout_sig1 find v(vout) at={tsample1}
.meas tran vout_ref1 find v(vout) at={tsample2}
.meas tran step1_mv param='(vout_sig1 - vout_ref1)*1000'
.meas tran vout_sig2 find v(vout) at={tsample1 + tshift}
.meas tran vout_ref2 find v(vout) at={tsample2 + tshift}
.meas tran step2_mv param='(vout_sig2 - vout_ref2)*1000'
.meas tran wake_step_pct param='abs(step1_mv - step2_mv)/abs(step2_mv)*100'
.end
