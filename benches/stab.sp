* kenit stab: loop gain of the four feedback amplifiers, each as loaded in the channel
.include benches/loads.inc
* Middlebrook voltage injection: each source sits between an amplifier's output (amp) and the
* node that it drives, and the loop gain is -v(amp)/v(driven node).
* The vcm_rst buffer is seen in reset, with the integrating capacitor on it.
.options sparse
* ngspice's 1 pS gmin across every junction would outweigh the pseudo-resistors and set the held
* nodes' operating point, which the init switches set in the channel.
.options gmin=1e-15
vecho vin_src 0 dc 0
rsrc vin_src vin 1k
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_fb 0 0 vdd 0 vdd vcm
vinj_vcm vcm_fb vcm_rst dc 0 ac 0
xinv vdd 0 vin vsplit init init_b ibn_inv inv_amp vneg split_inv
vinj_inv vneg inv_amp dc 0 ac 0
xnoninv vdd 0 vin vsplit init init_b ibn_noninv noninv_amp vpos split_noninv
vinj_noninv vpos noninv_amp dc 0 ac 0
* In the channel the init switches set each stage's output to vsplit, and the pseudo-resistors
* hold it there for the measurement. Held off at ss_cold they leak less than the switch junctions,
* so the DC point is set here by 10 Gohm across Cf and from the non-inverting stage input to vsplit.
rdc_inv xinv.sum vneg 10g noisy=0
rdc_noninv xnoninv.hi vsplit 10g noisy=0
xfollow vdd 0 vint ibn_out 0 buf_amp vout follower_loop
vinj_buf vout buf_amp dc 0 ac 0

.control
* OPERATING POINT: each stage output at its DC level
op
let op_inv_offset_mv = (v(vneg) - v(vsplit))*1000
let op_noninv_offset_mv = (v(vpos) - v(vsplit))*1000
let op_buf_offset_mv = (v(vout) - v(vint))*1000
print op_inv_offset_mv op_noninv_offset_mv op_buf_offset_mv

* INVERTING STAGE
alter @vinj_inv[acmag] = 1
ac dec 40 10 3g
let loop_gain = -v(inv_amp)/v(vneg)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_inv when loop_db=0 fall=1
meas ac phase_inv find loop_deg at=ugf_inv
let pm_inv_deg = 180 + phase_inv
print pm_inv_deg
alter @vinj_inv[acmag] = 0

* NON-INVERTING STAGE
alter @vinj_noninv[acmag] = 1
ac dec 40 10 3g
let loop_gain = -v(noninv_amp)/v(vpos)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_noninv when loop_db=0 fall=1
meas ac phase_noninv find loop_deg at=ugf_noninv
let pm_noninv_deg = 180 + phase_noninv
print pm_noninv_deg
alter @vinj_noninv[acmag] = 0

* OUTPUT FOLLOWER
alter @vinj_buf[acmag] = 1
ac dec 40 10 3g
let loop_gain = -v(buf_amp)/v(vout)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_buf when loop_db=0 fall=1
meas ac phase_buf find loop_deg at=ugf_buf
let pm_buf_deg = 180 + phase_buf
print pm_buf_deg
alter @vinj_buf[acmag] = 0

* VCM_RST BUFFER
alter @vinj_vcm[acmag] = 1
ac dec 40 10 3g
let loop_gain = -v(vcm_rst)/v(vcm_fb)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac ugf_vcm when loop_db=0 fall=1
meas ac phase_vcm find loop_deg at=ugf_vcm
let pm_vcm_deg = 180 + phase_vcm
print pm_vcm_deg
alter @vinj_vcm[acmag] = 0
.endc
.end
