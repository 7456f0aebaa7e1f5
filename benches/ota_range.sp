* OTA input range: ota and ota_out swept as unity-gain followers
.include corner.spice
.include build/xschem/ota.spice
.include build/xschem/ota_out.spice

.param vsplit_fraction=0.28
vsupply vdd 0 {vdd}

* SPLITTER OTA
* Follower over vsplit +-150 mV, the swing of the non-inverting stage
vsplit split_mid 0 {vsplit_fraction*vdd}
vswing split_in split_mid 0
ibias_split ibias_split 0 10u
xsplit vdd 0 split_in split_out split_out ibias_split ota

* OUTPUT FOLLOWER
* Input from 0.2 V below mid-rail to 0.52 V above it (0.61 to 1.33 V at 1.62 V)
vmid follow_mid 0 {vdd/2}
vstep follow_in follow_mid 0
ibias_follow ibias_follow 0 10u
xfollow vdd 0 follow_in follow_out follow_out ibias_follow ota_out

.control
set num_threads=1

* SPLITTER OTA SWEEP
save v(split_mid) v(split_in) v(split_out)
+ @m.xsplit.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsplit.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsplit.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsplit.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsplit.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsplit.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsplit.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsplit.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xsplit.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsplit.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vswing -0.15 0.15 0.005

* vds and vdsat are both magnitudes for the PMOS devices
let m1 = @m.xsplit.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsplit.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m2 = @m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsplit.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m4 = @m.xsplit.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsplit.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m5 = @m.xsplit.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsplit.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m6 = @m.xsplit.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xsplit.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m7 = @m.xsplit.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xsplit.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair = (m1 + m2 - abs(m1 - m2))/2
let stage = (m6 + m7 - abs(m6 - m7))/2
let stage = (stage + m4 - abs(stage - m4))/2
let error = abs(v(split_out) - v(split_in))
let ota_pair_margin_mv = 1000*vecmin(pair)
let ota_tail_margin_mv = 1000*vecmin(m5)
let ota_stage_margin_mv = 1000*vecmin(stage)
let ota_error_mv = 1000*vecmax(error)
let ota_vsplit_v = v(split_mid)[0]
echo ota_vsplit_v = $&ota_vsplit_v
echo ota_pair_margin_mv = $&ota_pair_margin_mv
echo ota_tail_margin_mv = $&ota_tail_margin_mv
echo ota_stage_margin_mv = $&ota_stage_margin_mv
echo ota_error_mv = $&ota_error_mv

* OUTPUT FOLLOWER SWEEP
save v(follow_in) v(follow_out)
+ @m.xfollow.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xfollow.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xfollow.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xfollow.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm16.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm18.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm18.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xfollow.xm20.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm20.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xfollow.xm21.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xfollow.xm21.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xfollow.xm22.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xfollow.xm22.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vstep -0.2 0.52 0.005

let p_tail = @m.xfollow.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let p8 = @m.xfollow.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let p9 = @m.xfollow.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let n10 = @m.xfollow.xm10.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n11 = @m.xfollow.xm11.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_tail = @m.xfollow.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_pair = (p8 + p9 - abs(p8 - p9))/2
let n_pair = (n10 + n11 - abs(n10 - n11))/2

* Each pair is cut off at its own end of the range, so at every point the
* margins are those of the pair and tail that still carry the signal.
let p_side = (p_pair + p_tail - abs(p_pair - p_tail))/2
let n_side = (n_pair + n_tail - abs(n_pair - n_tail))/2
let use_n = n_side ge p_side
let pair = use_n*n_pair + (1 - use_n)*p_pair
let tail = use_n*n_tail + (1 - use_n)*p_tail

* Folded cascode right branch and output stage
let stage = @m.xfollow.xm14.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let device = @m.xfollow.xm16.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let stage = (stage + device - abs(stage - device))/2
let device = @m.xfollow.xm18.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm18.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage = (stage + device - abs(stage - device))/2
let device = @m.xfollow.xm20.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm20.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage = (stage + device - abs(stage - device))/2
let device = @m.xfollow.xm21.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xfollow.xm21.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let stage = (stage + device - abs(stage - device))/2
let device = @m.xfollow.xm22.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xfollow.xm22.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage = (stage + device - abs(stage - device))/2

let error = abs(v(follow_out) - v(follow_in))
let ota_out_pair_margin_mv = 1000*vecmin(pair)
let ota_out_tail_margin_mv = 1000*vecmin(tail)
let ota_out_stage_margin_mv = 1000*vecmin(stage)
let ota_out_error_mv = 1000*vecmax(error)
echo ota_out_pair_margin_mv = $&ota_out_pair_margin_mv
echo ota_out_tail_margin_mv = $&ota_out_tail_margin_mv
echo ota_out_stage_margin_mv = $&ota_out_stage_margin_mv
echo ota_out_error_mv = $&ota_out_error_mv
.endc
.end
