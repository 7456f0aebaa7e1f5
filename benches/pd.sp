* kenit pd: VDD current of the channel held in power-down
.include spice/kenit.sp
.include benches/accuracy_pd.inc

* SUPPLIES
* IBIAS comes from a host supply of its own, so vsupply carries only the channel's current.
vsupply vdd 0 {vdd}
vhost host 0 {vdd}
ibias host ibias 10u

* CONTROLS through 50 ohm: RST_N high, START low and PD high from the operating point
* The clock is held low, because PD must power the channel down without it.
vclk clk_src 0 0
rclk clk_src clk 50
vrst rst_src 0 {vdd}
rrst rst_src rst_n 50
vstart start_src 0 0
rstart start_src start 50
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vwin1 win1_src 0 0
rwin1 win1_src win1 50
vwin0 win0_src 0 0
rwin0 win0_src win0 50

* DUT with the idle echo source and the 2 pF ADC sampling load
rsrc vin 0 1k
xdut vdd 0 ibias vin vout clk rst_n start pd win1 win0 hold ref done kenit
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

.save i(vsupply) v(vout) v(xdut.xchannel.vint) v(xdut.xchannel.vcm_rst)
.tran 10n 20u 0 {tmax}

* CURRENT
* The operating point comes from ngspice's transient fallback with the sequencer's outputs still low,
* and the nodes between off devices settle by leakage once the IDLE controls arrive. Over 15 to 20 us
* the current moves by 0.15% at ff_hot and 0.22% at ss_hot. At tt and the cold corners, under 5 nA,
* it still falls (5% at tt, 16% at ss_cold) because diode nodes carrying no current creep to their
* rail, so the figure there is an upper bound. pd_drift_pct is that change.
.meas tran isupply avg i(vsupply) from=15u to=20u
.meas tran isupply_start find i(vsupply) at=15u
.meas tran isupply_end find i(vsupply) at=20u
.meas tran pd_current_ua param='-isupply*1e6'
.meas tran pd_drift_pct param='100*(isupply_end - isupply_start)/isupply'
.meas tran vout_end find v(vout) at=20u
.meas tran vint_end find v(xdut.xchannel.vint) at=20u
.meas tran vcm_rst_end find v(xdut.xchannel.vcm_rst) at=20u
.meas tran vout_mv param='vout_end*1000'
.meas tran vint_mv param='vint_end*1000'
.meas tran vcm_rst_mv param='vcm_rst_end*1000'
.end
