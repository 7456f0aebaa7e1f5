* kenit squarer core

.include build/xschem/sqr.spice
.include build/xschem/rep.spice
.include build/xschem/integ.spice

.subckt core vdd vss vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b
+ rst_int rst_int_b vcm_rst vdump ibp_rep ibp_ncas ibn_pcas vint
* The mirror and sink nets are named at this level, so that benches probe the same names on
* the schematic and on the extracted core.
xsqr vdd vss vpos vneg ibp_rep init_bias init_bias_b intg intg_b ibp_ncas ibn_pcas vint vdump
+ dump dump_b null_sink null_sink_b isink mirror_gate mirror_mid iout sqr
xrep vdd vss vpos vneg init_bias init_bias_b intg intg_b ibp_rep ibp_ncas ibn_pcas vint vdump
+ dump dump_b null_sink null_sink_b isink sink_mid rep
xinteg vdd vss rst_int rst_int_b vcm_rst vint integ
.ends core
