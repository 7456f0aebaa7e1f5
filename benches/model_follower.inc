* Follower block run of the model bench: the output follower into the ADC load, its input swept
.include spice/follower.sp
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas 0 vdd bias
xfollow vdd 0 vint ibn_out 0 vout follower
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
vint vint 0 0.9
