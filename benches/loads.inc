* Channel blocks without the sequencer, for the small-signal benches
* The controls are held as in reset: init released, the integrator reset to vcm_rst, the core steered to vdump,
* the null open.
.include spice/splitter.sp
.include spice/follower.sp
.param ctl_init=0 ctl_rst=1 ctl_intg=0 ctl_dump=1 ctl_null=0
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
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
xbias vdd 0 ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas 0 vdd bias
xcore vdd 0 vpos vneg init init_b intg intg_b dump dump_b null_sink null_sink_b rst rst_b vcm_rst vout
+ ibp_rep ibp_ncas ibn_pcas vint core
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
