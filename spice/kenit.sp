* kenit echo-energy integrator channel
.include spice/splitter.sp
.include spice/follower.sp

* SEQUENCER
* The RTL runs in Icarus through d_cosim. Its outputs reach the switches only through kit
* standard cells, so every control edge is a real one.
.subckt sequencer_logic vdd vss clk rst_n start pd win1 win0 init_split init_bias dump null_sink rst_int intg hold ref done
+ precharge
aadc [clk rst_n start pd win1 win0] [d_clk d_rst_n d_start d_pd d_win1 d_win0] seq_in
.model seq_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
aseq [d_clk d_rst_n d_start d_pd d_win1 d_win0]
+ [d_init_split d_init_bias d_dump d_null d_rst_int d_intg d_hold d_ref d_done d_pre] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
adac [d_init_split d_init_bias d_dump d_null d_rst_int d_intg d_hold d_ref d_done d_pre]
+ [init_split init_bias dump null_sink rst_int intg hold ref done precharge] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends sequencer_logic

* SWITCH DRIVERS
.subckt driver vdd vss in out out_b
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xinv in vss vss vdd vdd out_b sky130_fd_sc_hd__inv_2
.ends driver

* CHANNEL
* The dump node is a port of its own, so that a testbench can read the current that the dump path
* carries. kenit joins it to the follower output.
.subckt kenit_channel vdd vss ibias vin vout clk rst_n start pd win1 win0 hold ref done vdump
xseq vdd vss clk rst_n start pd win1 win0 seq_init_split seq_init_bias seq_dump seq_null seq_rst_int seq_intg seq_hold seq_ref seq_done
+ seq_pre sequencer_logic
xdrv_split vdd vss seq_init_split init_split init_split_b driver
xdrv_bias vdd vss seq_init_bias init_bias init_bias_b driver
xdrv_dump vdd vss seq_dump dump dump_b driver
xdrv_null vdd vss seq_null null_sink null_sink_b driver
xdrv_rst vdd vss seq_rst_int rst_int rst_int_b driver
xdrv_intg vdd vss seq_intg intg intg_b driver
xdrv_pre vdd vss seq_pre precharge precharge_b driver
* The rail switches of the precharge strings take PRE through two inverters in turn, so that at the end
* of PRE the gates have opened first and the top of each string opens before its bottom.
xinv_rail seq_pre vss vss vdd vdd precharge_rail_b sky130_fd_sc_hd__inv_2
xinv_rail_b precharge_rail_b vss vss vdd vdd precharge_rail sky130_fd_sc_hd__inv_2
xbuf_hold seq_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_ref seq_ref vss vss vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_done seq_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
* PD reaches the analog blocks straight from its pin, so that it acts with no clock
xdrv_pd vdd vss pd power_down power_down_b driver

xbias vdd vss ibias ibn_inv ibn_noninv ibn_out ibn_vcm ibp_rep ibp_ncas ibn_pcas power_down power_down_b bias
xvcm vdd vss ibn_vcm vref vsplit vcm_rst vcm_rst power_down precharge precharge_b precharge_rail precharge_rail_b vcm
xsplit vdd vss vin vsplit init_split init_split_b ibn_inv ibn_noninv vpos vneg splitter
xcore vdd vss vpos vneg init_bias init_bias_b intg intg_b dump dump_b null_sink null_sink_b rst_int rst_int_b vcm_rst vdump
+ ibp_rep ibp_ncas ibn_pcas vint core
xfollow vdd vss vint ibn_out power_down vout follower

* wire loads of the control lines
cw_split init_split vss 20f
cw_split_b init_split_b vss 20f
cw_bias init_bias vss 20f
cw_bias_b init_bias_b vss 20f
cw_rst rst_int vss 20f
cw_rst_b rst_int_b vss 20f
cw_intg intg vss 20f
cw_intg_b intg_b vss 20f
cw_dump dump vss 20f
cw_dump_b dump_b vss 20f
cw_null null_sink vss 20f
cw_null_b null_sink_b vss 20f
cw_pre precharge vss 20f
cw_pre_b precharge_b vss 20f
cw_rail precharge_rail vss 20f
cw_rail_b precharge_rail_b vss 20f
cw_pd power_down vss 20f
cw_pd_b power_down_b vss 20f
.ends kenit_channel

* TOP
.subckt kenit vdd vss ibias vin vout clk rst_n start pd win1 win0 hold ref done
xchannel vdd vss ibias vin vout clk rst_n start pd win1 win0 hold ref done vout kenit_channel
.ends kenit
