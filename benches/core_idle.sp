* core idle current balance at the integrating node

* SUPPLIES AND BIAS
* The bias currents come from their own supply, so vdd carries only the core's current.
vdd vdd 0 {vdd}
vbias bias 0 {vdd}
vcm vcm_rst 0 0.9
vdump vdump 0 0.9
vint vint 0 0.9
irep bias ibp_rep 4u
incas bias ibp_ncas 4u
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

vpos vpos 0 0.45
vneg vneg 0 0.45

xcore vdd 0 vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b rst_int rst_int_b vcm_rst vdump
+ ibp_rep ibp_ncas ibn_pcas vint core

.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1
save vint#branch vdd#branch
tran 5n 3u 0 5n
meas tran idle_a avg vint#branch from=2u to=3u
meas tran supply_a avg vdd#branch from=2u to=3u
* mirror output minus sink, against the 4 uA replica current
let balance_pct = 100*idle_a/4u
let idd_ua = -1e6*supply_a
print balance_pct idd_ua
.endc
.end
