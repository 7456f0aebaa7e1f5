* Splitter as loaded in the channel, driven from VIN through 1 kohm, with its DC point held
* ngspice's 1 pS gmin across every junction would outweigh the pseudo-resistors and set the held
* nodes' operating point, which the init switches set in the channel.
.options gmin=1e-15
vecho vin_src 0 dc 0 ac 1
rsrc vin_src vin 1k
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst 0 0 vdd 0 vdd vcm
xinv vdd 0 vin vsplit init init_b ibn_inv vneg vneg split_inv
xnoninv vdd 0 vin vsplit init init_b ibn_noninv vpos vpos split_noninv
* In the channel the init switches set each stage's output to vsplit, and the pseudo-resistors
* hold it there for the measurement. Held off at ss_cold they leak less than the switch junctions,
* so the DC point is set here by noiseless 10 Gohm across Cf and from the non-inverting stage input to vsplit.
rdc_inv xinv.sum vneg 10g noisy=0
rdc_noninv xnoninv.hi vsplit 10g noisy=0
xfollow vdd 0 vint ibn_out 0 vout follower
