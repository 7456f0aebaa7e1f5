* kenit reset_noise: noise that the resets sample on Cout and on the pair and sink gates, .noise of each reset state
.include benches/loads.inc
* The sparse solver, since KLU gives wrong .noise results
.options sparse
* ngspice's 1 pS gmin across every junction would outweigh the pseudo-resistors and set the held
* nodes' operating point, which the init switches set in the channel.
.options gmin=1e-15
vecho vin_src 0 dc 0 ac 1
rsrc vin_src vin 1k
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst 0 0 vdd 0 vdd vcm
vsplit_init split_init 0 0
vsplit_init_b split_init_b 0 {vdd}
xinv vdd 0 vin vsplit split_init split_init_b ibn_inv vneg vneg split_inv
xnoninv vdd 0 vin vsplit split_init split_init_b ibn_noninv vpos vpos split_noninv
xfollow vdd 0 vint ibn_out 0 vout follower

* DC PATHS
* As in the noise bench, noiseless 10 Gohm set the DC point of nodes that only pseudo-resistors hold
* in the channel. The sink gates have no pseudo-resistors, and Cout floats in hold, so both get one
* too. Each is far above the switch that sets its node in the states below.
rdc_inv xinv.sum vneg 10g noisy=0
rdc_noninv xnoninv.hi vsplit 10g noisy=0
* The pair gates' pseudo-resistors leak into their n-well at DC and would lift both gates from VB to about
* 1.08 V at ff_cold once init_bias opens, with the pair and the nulled sink at seven times their current.
* In the channel the gates keep VB through the microseconds that matter, so they get the same path to it.
rdc_gp xcore.xsqr.gp ibp_rep 10g noisy=0
rdc_gn xcore.xsqr.gn ibp_rep 10g noisy=0
rdc_gs1 xcore.xrep.gs1 ibp_rep 10g noisy=0
rdc_gs2 xcore.xrep.gs2 ibp_rep 10g noisy=0
rdc_vint vint vcm_rst 1t noisy=0
* current probes for the capacitance of the integrating node and the coupling of the sink gates
iprobe 0 vint dc 0 ac 0
iprobe_split 0 vsplit dc 0 ac 0

* FROZEN ERROR of each gate once its switch opens: the gate minus what its coupling capacitors take from
* the splitter outputs, which the gate keeps following. The coupling gains come from the hold state.
.param kc_pair=0.85 kc_sink=0.4
bpair_p pair_p 0 v = v(xcore.xsqr.gp) - kc_pair*v(vpos)
bpair_n pair_n 0 v = v(xcore.xsqr.gn) - kc_pair*v(vneg)
bsink sink 0 v = v(xcore.xrep.gs1) - kc_sink*(v(vpos) + v(vneg))

* NOISE CHECK of the kit's switch and poly resistor, each alone into an ideal capacitor, against kT/C
vcheck check 0 {vdd/2}
xcheck_n check_switch rst check 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcheck_p check_switch rst_b check vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
ccheck_switch check_switch 0 10p
xcheck_r check_res check 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
ccheck_res check_res 0 1p

.control
* A noise run leaves its totals plot current, after its spectrum plot. A run that ends in 1 also
* keeps each device's share of the total, which goes to a file of its own.

* HOLD: Cout floating, for the capacitance of the integrating node and the coupling of the gates
alterparam ctl_rst=0
reset
op
ac lin 1 30k 30k
let kc_pair = 0.5*(mag(v(xcore.xsqr.gp)/v(vpos)) + mag(v(xcore.xsqr.gn)/v(vneg)))
let gate_gain = 0.5*(mag(v(xcore.xsqr.gp)) + mag(v(xcore.xsqr.gn)))
print kc_pair gate_gain
set kc_pair_value = "$&kc_pair"
alter @vecho[acmag] = 0
alter @iprobe_split[acmag] = 1
ac lin 1 30k 30k
* vsplit reaches only the inverting stage's output at 30 kHz, and the sink gates' two capacitors are equal
let kc_sink = mag(v(xcore.xrep.gs1)/v(vneg))
print kc_sink
set kc_sink_value = "$&kc_sink"
alter @iprobe_split[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let cout_pf = 1e12/(2*pi*1e6*mag(v(vint)))
print cout_pf
alter @iprobe[acmag] = 0
alter @vecho[acmag] = 1
alterparam kc_pair = $kc_pair_value
alterparam kc_sink = $kc_sink_value

* RST2: Cout on vcm_rst through the reset switch, as at each release of rst_int
alterparam ctl_rst=1
reset
op
let vint_op = v(vint)
print vint_op
noise v(vint) vecho dec 40 1 10g 1
let vint_noise_uv = onoise_total*1e6
print vint_noise_uv
print all > vint_contributions.txt
setplot previous
wrdata vint_spectrum.txt onoise_spectrum
noise v(vcm_rst) vecho dec 40 1 10g
let vcm_rst_noise_uv = onoise_total*1e6
print vcm_rst_noise_uv
setplot previous
wrdata vcm_rst_spectrum.txt onoise_spectrum
noise v(check_switch) vecho dec 40 1 10g
let check_switch_uv = onoise_total*1e6
print check_switch_uv
noise v(check_res) vecho dec 40 1 10g
let check_res_uv = onoise_total*1e6
print check_res_uv

* RST1, INIT_BIAS CLOSED: the pair and sink gates on VB
alterparam ctl_init=1
reset
op
let pair_gm_us = 1e6*@m.xcore.xsqr.xm9.msky130_fd_pr__nfet_01v8[gm]
let pair_id_ua = 1e6*@m.xcore.xsqr.xm9.msky130_fd_pr__nfet_01v8[id]
print pair_gm_us pair_id_ua
noise v(xcore.xsqr.gp) vecho dec 40 1 10g
let pair_gate_noise_uv = onoise_total*1e6
print pair_gate_noise_uv
noise v(xcore.xsqr.gp, xcore.xsqr.gn) vecho dec 40 1 10g
let pair_diff_noise_uv = onoise_total*1e6
print pair_diff_noise_uv
noise v(pair_p) vecho dec 40 1 10g
let pair_frozen_uv = onoise_total*1e6
print pair_frozen_uv
setplot previous
wrdata pair_spectrum.txt onoise_spectrum
noise v(pair_p, pair_n) vecho dec 40 1 10g 1
let pair_diff_frozen_uv = onoise_total*1e6
print pair_diff_frozen_uv
print all > pair_diff_contributions.txt
setplot previous
wrdata pair_diff_spectrum.txt onoise_spectrum

* RST1, NULL CLOSED: mirror output, sink drain and sink gates joined, dump path open
alterparam ctl_init=0
alterparam ctl_null=1
alterparam ctl_dump=0
reset
op
let sink_gm_us = 1e6*(@m.xcore.xrep.xm11.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xrep.xm12.msky130_fd_pr__nfet_01v8[gm])
let sink_gate_op = v(xcore.xrep.gs1)
print sink_gm_us sink_gate_op
noise v(xcore.xrep.gs1) vecho dec 40 1 10g
let sink_gate_noise_uv = onoise_total*1e6
print sink_gate_noise_uv
noise v(sink) vecho dec 40 1 10g 1
let sink_frozen_uv = onoise_total*1e6
print sink_frozen_uv
print all > sink_contributions.txt
setplot previous
wrdata sink_spectrum.txt onoise_spectrum
.endc
.end
