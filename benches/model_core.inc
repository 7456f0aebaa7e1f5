* Core block run of the model bench: the core with its bias, reference buffer and follower, controls
* stepped through RST1 as the sequencer does, then the integrating node held by a source whose current
* the model bench reads
.include spice/follower.sp

* SUPPLY AND BLOCKS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas 0 vdd bias
xvcm vdd 0 ibn_vcm vref vsplit vcm_rst vcm_rst 0 0 vdd 0 vdd vcm
xcore vdd 0 vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b rst_int rst_int_b vcm_rst vdump
+ ibp_rep ibp_ncas ibn_pcas vint core
xfollow vdd 0 vint ibn_out 0 vout follower
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
vdump_meter vout vdump 0

* CONTROLS, RST1 from t0 as in the sequencer's table, then SIG from t0 + 2 us on
.param t0=3u
vib init_bias 0 pwl(0 {vdd} {t0+1.1u} {vdd} {t0+1.101u} 0)
vibb init_bias_b 0 pwl(0 0 {t0+1.1u} 0 {t0+1.101u} {vdd})
vdmp dump 0 pwl(0 {vdd} {t0+1.1u} {vdd} {t0+1.101u} 0 {t0+1.9u} 0 {t0+1.901u} {vdd} {t0+2u} {vdd} {t0+2.001u} 0)
vdmpb dump_b 0 pwl(0 0 {t0+1.1u} 0 {t0+1.101u} {vdd} {t0+1.9u} {vdd} {t0+1.901u} 0 {t0+2u} 0 {t0+2.001u} {vdd})
vnul null_sink 0 pwl(0 0 {t0+1.2u} 0 {t0+1.201u} {vdd} {t0+1.8u} {vdd} {t0+1.801u} 0)
vnulb null_sink_b 0 pwl(0 {vdd} {t0+1.2u} {vdd} {t0+1.201u} 0 {t0+1.8u} 0 {t0+1.801u} {vdd})
vrst rst_int 0 pwl(0 {vdd} {t0+2u} {vdd} {t0+2.001u} 0)
vrstb rst_int_b 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})
vintg intg 0 pwl(0 0 {t0+2u} 0 {t0+2.001u} {vdd})
vintgb intg_b 0 pwl(0 {vdd} {t0+2u} {vdd} {t0+2.001u} 0)

* INPUTS at the Cc plates, about the splitter's DC level. The buffer stands in for the splitter
* outputs, so that the plates' charging current does not load the filtered vsplit.
esplit vsplit_out 0 vsplit 0 1
bpos vpos vsplit_out v = v(common) + v(differential) + v(sine)
bneg vneg vsplit_out v = v(common) - v(differential) - v(sine)

* INTEGRATING NODE held at vcm_rst plus an offset; i(vmeter) is the current that the source puts into it
evint vint_ref 0 vcm_rst 0 1
vmeter vint_force vint 0
