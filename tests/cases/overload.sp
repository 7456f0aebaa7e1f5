* kenit overload: a measurement of bursts at amp, then a normal one of 150 mV bursts after DONE
.include benches/channel.inc
.param amp=1
.include benches/accuracy.inc

* SECOND MEASUREMENT, on the timeline of the first shifted by tshift. START and the bursts come as
* Norton sources into the nodes that the first ones drive through 50 ohm and 1 kohm.
.param tshift=71u
.param tstop2={tstop + tshift}
istart2 0 start pwl(0 0 {tstart + tshift} 0 {tstart + tshift + 1n} {vdd/50} {tstart + tshift + 500n} {vdd/50}
+ {tstart + tshift + 501n} 0)
.param tsig2={tsig + tshift}
bburst2 0 vin i = (time >= tsig2 && time < tsig2 + 30u) ?
+ 0.15/1k*exp(-1e6*(time - tsig2 - 3u*floor((time - tsig2)/3u)))*sin(2*pi*4e6*(time - tsig2 - 3u*floor((time - tsig2)/3u))) : 0

.save v(vout)
.tran 2n {tstop2} 0 {tmax}

* STEPS of both measurements
.meas tran first_amp_mv param={amp*1000}
.meas tran vout_sig find v(vout) at={tsample1}
.meas tran vout_ref find v(vout) at={tsample2}
.meas tran first_step_mv param='(vout_sig - vout_ref)*1000'
.meas tran vout_sig2 find v(vout) at={tsample1 + tshift}
.meas tran vout_ref2 find v(vout) at={tsample2 + tshift}
.meas tran step_mv param='(vout_sig2 - vout_ref2)*1000'
.end
