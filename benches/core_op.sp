* core operating point at the gate peaks
.include corner.spice
.include spice/core.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpos vpos 0 0.45
vneg vneg 0 0.45
vcm vcm_rst 0 {vdd/2}
vdump vdump 0 1.33
vint vint 0 1.33
irep vdd ibp_rep 4u
incas vdd ibp_ncas 4u
ipcas ibn_pcas 0 4u

* CONTROLS
vib init_bias 0 0
vibb init_bias_b 0 {vdd}
vr rst_int 0 0
vrb rst_int_b 0 {vdd}
vin intg 0 {vdd}
vinb intg_b 0 0
vdmp dump 0 0
vdmpb dump_b 0 {vdd}
vnul null_sink 0 0
vnulb null_sink_b 0 {vdd}

* Gate DC is forced on the internal gate nodes, offset from VB by the gate peak kc*150 mV.
vgp xcore.xsqr.gp ibp_rep dc 0
vgn xcore.xsqr.gn ibp_rep dc 0
vgs1 xcore.xrep.gs1 ibp_rep dc 0
vgs2 xcore.xrep.gs2 ibp_rep dc 0

xcore vdd 0 vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b rst_int rst_int_b vcm_rst vdump
+ ibp_rep ibp_ncas ibn_pcas vint core

.control
set num_threads=1
let peak = 0.126
let sign = 1
while sign > -2
  alter vgp dc = $&sign * $&peak
  alter vgn dc = -$&sign * $&peak
  op
  let pair1 = abs(@m.xcore.xsqr.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xsqr.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let pair2 = abs(@m.xcore.xsqr.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xsqr.xm10.msky130_fd_pr__nfet_01v8[vdsat])
  let pair = 0.5*(pair1 + pair2 - abs(pair1 - pair2))
  let ncas = abs(@m.xcore.xsqr.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xsqr.xm11.msky130_fd_pr__nfet_01v8[vdsat])
  let mirror = abs(@m.xcore.xsqr.xm12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xsqr.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mirror_out = abs(@m.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xsqr.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pcas_out = abs(@m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xsqr.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sink = abs(@m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xrep.xm13.msky130_fd_pr__nfet_01v8[vdsat])
  if sign > 0
    set first_pair = "$&pair"
    set first_ncas = "$&ncas"
    set first_mirror = "$&mirror"
    set first_mirror_out = "$&mirror_out"
    set first_pcas_out = "$&pcas_out"
    set first_sink = "$&sink"
  end
  let sign = sign - 2
end

* worse of the two signs, in mV
let pair_margin_mv = 500*(pair + $first_pair - abs(pair - $first_pair))
let ncas_margin_mv = 500*(ncas + $first_ncas - abs(ncas - $first_ncas))
let mirror_margin_mv = 500*(mirror + $first_mirror - abs(mirror - $first_mirror))
let mirror_out_margin_mv = 500*(mirror_out + $first_mirror_out - abs(mirror_out - $first_mirror_out))
let pcas_out_margin_mv = 500*(pcas_out + $first_pcas_out - abs(pcas_out - $first_pcas_out))
let sink_margin_mv = 500*(sink + $first_sink - abs(sink - $first_sink))
print pair_margin_mv ncas_margin_mv mirror_margin_mv mirror_out_margin_mv pcas_out_margin_mv sink_margin_mv
.endc
.end
