* kenit bias_startup: settling of the p-cascode bias line ibn_pcas from power-up
.include spice/splitter.sp
.include spice/follower.sp
.param ctl_init=0 ctl_rst=1 ctl_intg=0 ctl_dump=1 ctl_null=0

* SUPPLY AND BIAS CURRENT, both from zero in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)

* CONTROLS as in reset
vinit init 0 {ctl_init*vdd}
vinit_b init_b 0 {(1-ctl_init)*vdd}
vrst rst 0 {ctl_rst*vdd}
vrst_b rst_b 0 {(1-ctl_rst)*vdd}
vintg intg 0 {ctl_intg*vdd}
vintg_b intg_b 0 {(1-ctl_intg)*vdd}
vdump dump 0 {ctl_dump*vdd}
vdump_b dump_b 0 {(1-ctl_dump)*vdd}
vnull null_sink 0 {ctl_null*vdd}
vnull_b null_sink_b 0 {(1-ctl_null)*vdd}
vsplit_init split_init 0 0
vsplit_init_b split_init_b 0 {vdd}

* CHANNEL without the sequencer
xbias vdd 0 ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas 0 vdd bias
xcore vdd 0 vpos vneg init init_b intg intg_b dump dump_b null_sink null_sink_b rst rst_b vcm_rst vout
+ ibp_rep ibp_ncas ibn_pcas vint core
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst 0 0 vdd 0 vdd vcm
xinv vdd 0 0 vsplit split_init split_init_b ibn_inv vneg vneg split_inv
xnoninv vdd 0 0 vsplit split_init split_init_b ibn_noninv vpos vpos split_noninv
xfollow vdd 0 vint ibn_out 0 vout follower

.control
* Every node starts from zero, as at power-up. The line is settled once the source-gate voltage of the
* p-cascode gates stays within 1 mV, then 100 uV, of its value at 20 us. The rest of the channel starting up
* kicks the line by a few hundred uV near 4 us with or without its capacitor, which sets the 100 uV figure.
tran 5n 20u uic
let pcas_vsg = v(vdd) - v(ibn_pcas)
meas tran pcas_vsg_v find pcas_vsg at=20u
let pcas_error = abs(pcas_vsg - pcas_vsg_v)
meas tran settle_1mv when pcas_error=1m fall=last
meas tran settle_100uv when pcas_error=100u fall=last
let pcas_settle_1mv_us = settle_1mv*1e6
let pcas_settle_100uv_us = settle_100uv*1e6
print pcas_settle_1mv_us pcas_settle_100uv_us
.endc
.end
