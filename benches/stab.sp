* kenit stab: loop gain of the four feedback amplifiers, each as loaded in the channel
.include benches/loads.inc
* Each loop is broken between an amplifier's output (amp) and the node that it drives. The vcm_rst buffer
* is seen in reset, with the integrating capacitor on it.
.options sparse
* ngspice's 1 pS gmin across every junction would outweigh the pseudo-resistors and set the held
* nodes' operating point, which the init switches set in the channel.
.options gmin=1e-15
vecho vin_src 0 dc 0
rsrc vin_src vin 1k
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_fb 0 0 vdd 0 vdd vcm
vinj_vcm vcm_fb vcm_rst dc 0 ac 0
iinj_vcm 0 vcm_rst dc 0 ac 0
xinv vdd 0 vin vsplit init init_b ibn_inv inv_amp vneg split_inv
vinj_inv vneg inv_amp dc 0 ac 0
iinj_inv 0 inv_amp dc 0 ac 0
xnoninv vdd 0 vin vsplit init init_b ibn_noninv noninv_amp vpos split_noninv
vinj_noninv vpos noninv_amp dc 0 ac 0
iinj_noninv 0 noninv_amp dc 0 ac 0
* In the channel the init switches set each stage's output to vsplit, and the pseudo-resistors
* hold it there for the measurement. Held off at ss_cold they leak less than the switch junctions,
* so the DC point is set here by 10 Gohm across Cf and from the non-inverting stage input to vsplit.
rdc_inv xinv.sum vneg 10g noisy=0
rdc_noninv xnoninv.hi vsplit 10g noisy=0
xfollow vdd 0 vint ibn_out 0 buf_amp vout follower_loop
vinj_buf vout buf_amp dc 0 ac 0
iinj_buf 0 buf_amp dc 0 ac 0

.control
* OPERATING POINT: each stage output at its DC level
op
let op_inv_offset_mv = (v(vneg) - v(vsplit))*1000
let op_noninv_offset_mv = (v(vpos) - v(vsplit))*1000
let op_buf_offset_mv = (v(vout) - v(vint))*1000
print op_inv_offset_mv op_noninv_offset_mv op_buf_offset_mv

* LOOPS
set loops = ( inv noninv buf vcm )
set amps = ( inv_amp noninv_amp buf_amp vcm_rst )
.endc
.include benches/loop_gain.inc
.end
