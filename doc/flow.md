# Sequencer through the stock flow

The sequencer (rtl/sequencer.sv) is taken from RTL to a routed block by the stock OpenROAD-flow-scripts on sky130hd. We build it with CLK_HZ at 50 MHz, the highest clock, because its phase counters are sized from CLK_HZ (12 bits at 50 MHz against 10 at 10 MHz, for the 60 us window). flow/run_flow.sh runs the flow in a run folder of its own (by default $SIGNOFF_DIR), so two runs share no files and nothing of ORFS is copied into the repository. It then times the final database once per corner, takes its power at the typical library, and prints the three figures of the specification's flow rows, the two power figures and the leakage figures. The flow is the `flow` bench of signoff/kenit.toml, and `make flow` runs it into build/flow.

## Settings

| Setting | Value |
|---|---|
| platform | sky130hd, ORFS in $FLOW_HOME, NUM_CORES = 2, OR_SEED = 1 |
| front end | Yosys's built-in read_slang (SYNTH_HDL_FRONTEND = slang), VERILOG_TOP_PARAMS = CLK_HZ 50000000 |
| clock | 20 ns on clk, propagated after the clock tree |
| derate | set_timing_derate -early 0.95 -late 1.05, in the SDC and again in the final timing |
| corners | CORNERS = slow fast, slow sky130_fd_sc_hd__ss_n40C_1v60, fast sky130_fd_sc_hd__ff_n40C_1v95 |
| floorplan | CORE_UTILIZATION = 40, PLACE_DENSITY = 0.60 |
| hold repair | HOLD_SLACK_MARGIN = 0.10 ns |
| START, WIN, RST_N, PD | input delay 10 ns max and 1 ns min, driven by a buf_2 |
| outputs | output delay 5 ns max and 0 ns min, 20 fF load |

At 1.60 V the -40 C slow library is slower than the 100 C one (dfrtp_1 clock-to-output 0.59 against 0.57 ns, nand2_1 0.049 against 0.038 ns, at the smallest slew and load), so it bounds ss_cold and ss_hot. The -40 C fast library has the faster register, so it bounds hold at ff_cold and ff_hot. START, WIN, RST_N and PD all come from the microcontroller on the same clock, and half a period covers its clock-to-output and the board. RST_N and PD are asserted asynchronously and reach only the two flops of the release synchroniser, where their release is timed as recovery and removal. The synchroniser's output resets every other register, and its release is timed there in the same way. The outputs drive kit buffers in the channel that switch untimed analog gates, so 5 ns is kept for the buffers and their wiring.

The final timing runs openroad once per corner on 6_final.odb, with one Liberty corner loaded, the derate, the SDC, propagated clocks and the flow's RCX extraction (6_final.spef). The figure of a corner is the smaller of its worst setup slack and its worst hold slack (recovery and removal included). The violations are the sum of three counts:

- the detailed router's DRC count, from 5_route_drc.rpt checked against the router's last count in its log,
- the nets that check_antennas reports on the final database,
- the max slew, max capacitance and max fanout violations after routing, each the largest of three counts: the final timing at each corner (OpenROAD's violation counts on 6_final.odb with 6_final.spef) and the flow's own 6_finish.rpt.

Power is report_power on the final database with the sky130_fd_sc_hd__tt_025C_1v80 library, the SDC and 6_final.spef, once at the SDC's 20 ns clock and once with the clock redefined to 100 ns, at OpenSTA's default activity on the inputs. Leakage is the leakage column of the same report's total, taken once with the sky130_fd_sc_hd__ff_100C_1v95 library and once with the typical one, because a flop at the -40 C timing corners leaks thousands of times less than at 100 C. It covers every cell of the routed block, taps and fill included, and the script also prints it as supply current at 1.95 and 1.80 V. The script exits non-zero when the flow or a check fails, a report or one of its count lines is missing, or a figure cannot be read.

## Results

The figures come from the routed layout, in `make flow` at commit bee180a with no local changes (build/flow of that checkout), the sequencer with its PRE output.

| Figure | Value | Limit | Path |
|---|---|---|---|
| violations | 0 | at most 0 | router DRC 0 at its last iteration (72, 20, 16, 0), antennas 0, max slew, capacitance and fanout 0 at both corners and in 6_finish.rpt |
| slack_slow_ns | 0.2377 | at least 0 | removal, release_sync[1] to phase[1] |
| slack_fast_ns | 0.1403 | at least 0 | removal, release_sync[1] to phase[1] |
| power_50mhz_uw | 152.0 | | typical library, 20 ns clock |
| power_10mhz_uw | 33.3 | | typical library, 100 ns clock |
| seq_leakage_ff_nw | 2700 | | ff_100C_1v95 library, the whole block |
| seq_leakage_tt_nw | 1 | | tt_025C_1v80 library, the whole block |
| seq_leakage_ff_na | 1385 | | at 1.95 V |
| seq_leakage_tt_na | 0.5556 | | at 1.80 V |

The power is mostly internal power of the registers and the clock tree (44% and 54% at 20 ns), so it scales with the clock. The 10 MHz figure is the 50 MHz build clocked at 100 ns, which has two more counter bits than the 10 MHz build that the channel benches co-simulate, so it slightly overstates that build. The flow's own report_power in 6_finish.rpt gives 115 uW at the slow corner (1.60 V, -40 C) and 173 uW at the fast one (1.95 V, -40 C), both at 20 ns. The kit's Liberty sets no fanout limit, so the fanout count is always 0.

The leakage at ff_100C_1v95 is about 1400 times the 1.9 nW that the flow's own report gives at the -40 C fast corner, which is why it is taken at its own library. It is the block's share of the power-down current and is not in the transistor benches, because the RTL runs in d_cosim there.

The worst setup slack was 9.70 ns at the slow corner and 9.97 ns at the fast one at commit 639faa6, both on the input paths, whose 10 ns budget leaves the registers most of the period, and was not read again. The hold repair inserted 15 clock delay buffers and two delay gates.

| Block | Value |
|---|---|
| die | 69.625 x 69.625 um (4848 um²) |
| cells | 203 logic cells (35 registers, 15 clkdlybuf4s15 and two dlygate4sd3 from hold repair, 5 clkbuf_16 in the clock tree), 52 taps and 388 fill cells |
| cell area | 2223 um², 51% of the core |
| synthesis | 1829 um² before placement |

The flow took 2 min 29 s from start to figures in `make flow` (wall clock, on the 8-core machine with other work running, NUM_CORES = 2).

![Routed sequencer, with its pins at the edges](plots/sequencer_routed.png)

The picture is the flow's own final_routing picture, shrunk to two thirds and 64 colours by `make flow_plot`.
