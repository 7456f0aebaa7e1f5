# Sequencer through the stock flow

The sequencer (rtl/sequencer.sv) is taken from RTL to a routed block by the stock OpenROAD-flow-scripts on sky130hd. We build it with CLK_HZ at 50 MHz, the highest clock, because its phase counters are sized from CLK_HZ (11 bits at 50 MHz against 9 at 10 MHz). flow/run_flow.sh runs the flow in a run folder of its own (by default $SIGNOFF_DIR), so two runs share no files and nothing of ORFS is copied into the repository. It then times the final database once per corner, takes its power at the typical library, and prints the three figures of the specification's flow rows and the two power figures. The flow is the `flow` bench of signoff/kenit.toml, and `make flow` runs it into build/flow.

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
| START, RST_N | input delay 10 ns max and 1 ns min, driven by a buf_2 |
| outputs | output delay 5 ns max and 0 ns min, 20 fF load |

At 1.60 V the -40 C slow library is slower than the 100 C one (dfrtp_1 clock-to-output 0.59 against 0.57 ns, nand2_1 0.049 against 0.038 ns, at the smallest slew and load), so it bounds ss_cold and ss_hot. The -40 C fast library has the faster register, so it bounds hold at ff_cold and ff_hot. Both START and RST_N come from the microcontroller on the same clock, and half a period covers its clock-to-output and the board. RST_N is asserted asynchronously, and its release is timed as recovery and removal at every register. The outputs drive kit buffers in the channel that switch untimed analog gates, so 5 ns is kept for the buffers and their wiring.

The final timing runs openroad once per corner on 6_final.odb, with one Liberty corner loaded, the derate, the SDC, propagated clocks and the flow's RCX extraction (6_final.spef). The figure of a corner is the smaller of its worst setup slack and its worst hold slack (recovery and removal included). The violations are the sum of three counts:

- the detailed router's DRC count, from 5_route_drc.rpt checked against the router's last count in its log,
- the nets that check_antennas reports on the final database,
- the max slew, max capacitance and max fanout violations after routing, each the largest of three counts: the final timing at each corner (OpenROAD's violation counts on 6_final.odb with 6_final.spef) and the flow's own 6_finish.rpt.

Power is report_power on the final database with the sky130_fd_sc_hd__tt_025C_1v80 library, the SDC and 6_final.spef, once at the SDC's 20 ns clock and once with the clock redefined to 100 ns, at OpenSTA's default activity on the inputs. The script exits non-zero when the flow or a check fails, a report or one of its count lines is missing, or a figure cannot be read.

## Results

The figures come from the routed layout, in `make flow` at commit a7a9b34 with no local changes (build/flow of that checkout).

| Figure | Value | Limit | Path |
|---|---|---|---|
| violations | 0 | at most 0 | router DRC 0 at its last iteration (21, 35, 21, 0), antennas 0, max slew, capacitance and fanout 0 at both corners and in 6_finish.rpt |
| slack_slow_ns | 0.2609 | at least 0 | removal, rst_n to count[10] |
| slack_fast_ns | 0.2080 | at least 0 | hold, start_sync[0] to start_sync[1] |
| power_50mhz_uw | 97.8 | | typical library, 20 ns clock |
| power_10mhz_uw | 21.0 | | typical library, 100 ns clock |

The power is mostly internal power of the 26 registers and the clock tree (54% and 44% at 20 ns), so it scales with the clock. The 10 MHz figure is the 50 MHz build clocked at 100 ns, which has two more counter bits than the 10 MHz build that the channel benches co-simulate, so it slightly overstates that build. The flow's own report_power in 6_finish.rpt gives 74.4 uW at the slow corner (1.60 V, -40 C) and 112 uW at the fast one (1.95 V, -40 C), both at 20 ns. The worst capacitance slack is 10.8 fF against a 13.7 fF limit and the worst slew slack 0.635 ns against 1.47 ns, and the kit's Liberty sets no fanout limit, so the fanout count is always 0.

The worst setup slack is 9.71 ns at the slow corner and 9.95 ns at the fast one, both on the input paths, whose 10 ns budget leaves the registers most of the period. The hold repair found no violation to fix.

| Block | Value |
|---|---|
| die | 61.66 x 61.66 um (3802 um²) |
| cells | 145 logic cells (26 registers, 98 gates, 5 inverters, 3 clock buffers, 13 buffers from repair), 46 taps and 337 fill cells |
| cell area | 1635 um² with the taps, 49% of the 3363 um² core |
| synthesis | 1424 um² before placement, 656 um² of it in registers |

The flow bench took 1 min 38 s from start to figures (wall clock, on the 8-core machine with other work running, NUM_CORES = 2), and an earlier run of the same bench 1 min 30 s.

![Routed sequencer, 61.66 um square, with its pins at the edges](plots/sequencer_routed.png)

The picture is the flow's own final_routing picture, shrunk to two thirds and 64 colours by `make flow_plot`.
