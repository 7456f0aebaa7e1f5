* core coupling gain, pair current and bias match
.include corner.spice
.include spice/core.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm_rst 0 0.9
vdump vdump 0 0.9
vint vint 0 0.9
irep vdd ibp_rep 4u
incas vdd ibp_ncas 4u
ipcas ibn_pcas 0 4u

* CONTROLS
vib init_bias 0 pulse({vdd} 0 1.1u 1n 1n 1 2)
vibb init_bias_b 0 pulse(0 {vdd} 1.1u 1n 1n 1 2)
vr rst_int 0 0
vrb rst_int_b 0 {vdd}
vin intg 0 {vdd}
vinb intg_b 0 0
vdmp dump 0 0
vdmpb dump_b 0 {vdd}
vnul null_sink 0 0
vnulb null_sink_b 0 {vdd}

* 10 mV at 4 MHz on vpos only, after the gates are released
vpos vpos 0 dc 0.45 sin(0.45 10m 4meg 2u)
vneg vneg 0 0.45

xcore vdd 0 vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b rst_int rst_int_b vcm_rst vdump
+ ibp_rep ibp_ncas ibn_pcas vint core

.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
op
let pair_ua = 1e6*(@m.xcore.xsqr.xm9.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xsqr.xm10.msky130_fd_pr__nfet_01v8[id])
let mirror_ua = 1e6*abs(@m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[id])
let sink_ua = 1e6*@m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[id]
let eps_pct = 100*(mirror_ua - sink_ua)/sink_ua
print pair_ua eps_pct

save vpos xcore.xsqr.gp
tran 2n 4u 0 2n
meas tran gate_pp pp v(xcore.xsqr.gp) from=3u to=4u
meas tran input_pp pp v(vpos) from=3u to=4u
let kc = gate_pp/input_pp
print kc
.endc
.end
