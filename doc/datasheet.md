# kenit datasheet

kenit integrates the energy of a 4 MHz ultrasonic echo. Ten bursts on VIN during the signal window give one held voltage on VOUT, Vout = K·∫vin² dt / Cout, and an equal reference window with VIN idle follows, so that the ADC samples both results and the microcontroller takes their difference. The core (squarer, replica sink and integrating capacitor) is drawn, and the figures below come from its extraction with the other blocks as schematics, in the CI run named in the README, unless a line says otherwise.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IBIAS | in | 10 uA bias current into a diode-connected nfet |
| VIN | in | echo, AC-coupled inside, driven through 1 kOhm |
| VOUT | out | held result into the ADC's 2 pF sampling load |
| CLK | in | sequencer clock, 10 MHz nominal, up to 50 MHz with the sequencer built for it |
| RST_N, START | in | asynchronous reset, start of one measurement |
| PD | in | power-down, asserted high, acts without a clock |
| WIN[1:0] | in | window length, taken with START (see Modes) |
| HOLD, REF, DONE | out | result valid, reference result on VOUT, ready for START |

## Measurement sequence

START is synchronised to CLK by two flops. DONE falls on the third rising edge of CLK that samples START high and SIG opens 2.0 us later, so SIG opens 2.3 us after START at 10 MHz and 2.06 us at 50 MHz, to within one clock. One measurement takes 68 us at 10 MHz. The ADC samples VOUT while HOLD is high, after SIG (REF low) and after REF (REF high). DONE stays high until the next START.

| Phase | Length | What happens |
|---|---|---|
| RST1 | 2 us | splitter and pair gates initialised (1 us and 1.1 us), Cout reset to vcm_rst, current null from 1.2 to 1.8 us |
| SIG | the window, 30 us at WIN 00 | integration of the echo |
| HOLD1 | 2 us | signal result held |
| RST2 | 2 us | Cout reset again, the gates and the null keep their RST1 values |
| REF | the window | integration with VIN idle |
| HOLD2 | 2 us | reference result held |

The sequencer (rtl/sequencer.sv) sets the length of each phase in clocks from its CLK_HZ parameter, so the phases keep their lengths when CLK runs at the rate the sequencer was built for, from 10 to 50 MHz. Built for 50 MHz, it goes through the stock OpenROAD flow on sky130hd with no routing DRC, antenna, max slew, max capacitance or max fanout violation and a worst slack of 0.238 ns at the slow corner and 0.140 ns at the fast one, for a 20 ns clock with a 5% derate (`make flow` at commit bee180a, doc/flow.md). At 50 MHz the channel gives the same step within 0.02% at ss_cold (doc/fast_clock.md).

During RST1 the mirror output and the sink are first steered to the dump node (the follower output), which opens at 1.1 us. From 1.2 to 1.8 us the null joins them onto the sink's gates, so the sink settles at the mirror's idle current. The dump path closes again at 1.9 us, one clock after the null opens, and hands the mirror output to the integrating node on the clock edge that starts SIG at 2.0 us (design review, D9). The null runs in every measurement and is part of the residual and drift figures below, so it is not a trim.

## Modes

WIN[1:0] is synchronised with START and taken when the sequencer takes START, and both windows of that measurement get its length. It may change once DONE has fallen. The lengths are set in time, so they hold from 10 to 50 MHz. The step follows the energy that the window takes in, so a short window gives a smaller step for the same echo.

| WIN | Window | Full-scale bursts | Energy in the window, ∫vin² dt (V²·us) | Step at full scale, model at tt | Step per unit energy (mV per V²·us) |
|---|---|---|---|---|---|
| 00 | 30 us | ten of 150 mV | 0.0561 | 299.1 mV | 5331 |
| 01 | 15 us | five of 150 mV | 0.0281 | 153.6 mV | 5475 |
| 10 | 7.5 us | two and a half of 150 mV | 0.0166 | 92.1 mV | 5559 |
| 11 | 60 us | twenty of 106 mV | 0.0560 | 283.8 mV | 5064 |

The energy is that of the test bursts, A²/(4α)·(1 − e^(−2α·3 us)) for each whole burst, and the step per unit energy falls with the window because the residual current's slope against the node voltage compresses a longer window's step more. In the 60 us window the drift and the node margin are these, on the extracted core with the sink gates' sampled noise added from .noise (`make window_records` at commit 0524dc1, doc/window_records.md):

| 60 us window | Figure | Limit |
|---|---|---|
| worst simulated drift of the five corners | 64.7 mV (ff_hot) | |
| three sigma of the sampled drift plus the worst simulated drift | 138.3 mV (ff_cold) | at most 200 mV |
| least node margin at full scale, without noise | 80.8 mV (ss_cold) | at least 50 mV |
| node margin at full scale less three sigma of the sampled drift | 16.0 mV (ff_cold), 37.0 mV (ff_hot) | at least 50 mV |

The steps come from the model bench (`signoff sim signoff/kenit.toml model --corner tt` at commit c00019d), whose bursts fill each window. The agree bench checks the model against the transistor channel with two 150 mV bursts in the 7.5 us window at tt, ff_cold and ss_hot (agree_short, in the table below). Code 11 does not hold at 60 us. With the sink gates' sampled noise counted, the node keeps 16.0 mV of margin at ff_cold and 37.0 mV at ff_hot at full scale against 50 mV, while the drift, three sigma of the sampled part plus the worst simulated drift, stays at 138.3 mV against 200 mV (extracted core, `make window_records` at commit 0524dc1, doc/window_records.md). Three sinks of lower gm did not hold it either, and on the schematic the margin is still 33.2 mV at 45 us, because the mirror sets the top of the node's range (the note on the sink for the 60 us window in doc/failures/). Code 11 is therefore outside the specification and stays in signoff/pending (design review, P2 and W7 to W10).

## Power-down

PD high turns the channel off within 0.2 us, with no clock. The bias block pulls its mirror lines to their rails, a series PMOS opens the vcm divider, VOUT, vcm_rst and the integrating node are pulled to VSS, and the sequencer is held in reset (every switch in its IDLE state, HOLD, REF and DONE low). IBIAS keeps flowing (10 uA, to VSS through the input diode) unless the host stops it. The channel's own VDD current in power-down is the pd row in the table below. The sequencer's standard cells add their leakage from report_power on the routed block (`make flow` at commit bee180a): 1.39 uA at 1.95 V with the ff_100C_1v95 library and 0.56 nA at 1.80 V with tt_025C_1v80.

The channel's own current in power-down and the routed sequencer's leakage add up to this, at the two corners that a Liberty library of the sequencer's cells matches. The channel figures are the pd bench in the CI run of commit a765425 (IBIAS from its own source and not counted), and the leakage is report_power on the routed block (`make flow` at commit bee180a).

| Corner | Channel, VDD current in power-down | Sequencer leakage | Sum |
|---|---|---|---|
| tt (27 C, 1.80 V) | 4.35 nA | 0.56 nA (tt_025C_1v80) | 4.91 nA |
| ff_hot (85 C, 1.98 V) | 0.839 uA | 1.39 uA (ff_100C_1v95, at 1.95 V and 100 C) | 2.23 uA |
| ss_cold, ff_cold, ss_hot | 0.26 nA, 1.59 nA, 17.1 nA | no library at these conditions | |

After the PD release the sequencer's reset is released on a clock edge through two flops. For the first microsecond of the wake (PRE) vref and vsplit are precharged from a copy of the divider (doc/precharge.md), and DONE rises after the wake time (10 us plus two clocks), as after power-up. The pair gates' pseudo-resistor midpoints are set to VB with the gates in every reset, so a power-down leaves no history in them (doc/failures/, the note on the wake). The wake row in the table below compares the first measurement after the wake with the next one at tt, ss_cold and ff_hot. At ss_hot the wake bench gives 0.0068% (`signoff sim signoff/kenit.toml wake --corner ss_hot --samples 0` at commit 398ef7d, extracted core), and at ff_cold 0.015% before the precharge (`make window_records` at commit 0524dc1).

## Operating notes

- After power-up, an RST_N release or a PD release DONE stays low for 10 us plus two clocks while the references settle, and a START in that time is ignored. Wait for DONE, then raise START. A START 2 us after the RST_N release is ignored, and the next START after DONE measures normally (doc/cases.md).
- RST_N low or PD high ends a measurement at once: every switch returns to its IDLE state and HOLD, REF and DONE go low without a clock. After the release DONE stays low for the 10 us wake time as after power-up, and the next measurement is normal.
- VIN must be idle from START to the end of RST1, because the null stores whatever the input puts on the sink gates.
- VIN must carry no DC step during a measurement. A DC step passes the input coupling and is squared like the echo (a 50 mV step halfway through SIG gave a 105 mV step in the review of the first channel).
- After an overload of 1 V bursts the next measurement is normal: the step after a measurement of 1 V bursts is within 0.017% of the step after a normal measurement (doc/cases.md).

## Main figures

![One measurement at tt: VOUT rises through the ten bursts of the signal window, is held and sampled, is reset, and drifts slightly through the idle reference window](plots/chan_tt.png)

The plot is generated by `make plots` (python/plot_chan.py) from one chan-like run at tt on the extracted core. The small dip at the start of SIG is the mirror and sink recovering from the break-before-make gap after the null.

<!-- generated by python/tables.py from build/signoff/kenit/spec/values.csv and build/signoff/core/spec/values.csv begin -->

| Figure | tt (1.8 V, 27 C) | over the five corners | Limit |
|---|---|---|---|
| step for 150 mV bursts, extracted core | 299.3 mV | 209.4 (ss_hot) to 421.5 mV (ff_cold) | 285 to 315 mV at tt, 180 to 480 mV everywhere |
| zero-input residual | 0.1241 mV | at most 0.2496 mV (ff_hot), 0.1324 mV in 20 mismatch samples (tt) | at most 4 mV |
| zero-input drift in one window | 5.937 mV | at most 35.05 mV (ff_hot), 7.354 mV in 20 mismatch samples (tt) | at most 200 mV |
| least saturation margin on the integrating node, full scale | 95.87 mV | at least 80.73 mV (ss_cold), 81.18 mV in 20 mismatch samples (ff_cold) | at least 50 mV |
| vcm_rst at the RST1 release minus at the RST2 release | 1.692 uV | -6.597 (ss_cold) to 123.1 uV (ff_hot) | -50 to 50 uV |
| highest corner of the pseudo-resistor paths | 0.0002367 Hz | at most 0.2468 Hz (ff_hot) | at most 10 Hz |
| splitter noise, 10 kHz to 10 MHz (.noise estimate, schematic) | 74.78 uV rms | at most 89.40 uV rms (ff_hot) | at most 200 uV rms |
| step change with 30 mV pp VDD ripple | 0.3692 % | at most 0.9134 % (ff_cold) | at most 3 % |
| active power | 1.642 mW |  | at most 6.5 mW |
| VDD current in power-down, IBIAS from its own source | 0.004346 uA | at most 0.8389 uA (ff_hot) | at most 1 uA at tt, at most 10 uA everywhere |
| first step after a PD release against the second (tt, ss_cold, ff_hot) | 0.002287 % | at most 0.006791 % (ss_cold) | at most 0.5 % |
| phase margin, worst loop (schematic) | 67.54 deg | at least 61.55 deg (ff_hot) | at least 60 deg |
| linearity from the model, fit through the origin against A², 0 to 150 mV | 0.04967 % FS | at most 0.2970 % FS (ff_cold) | at most 1.5 % FS |
| model against the extracted channel, 150 mV step | 0.1672 % | at most 0.1672 % (tt) | at most 3 % |
| model against the extracted channel, two bursts in 7.5 us (tt, ff_cold, ss_hot) | 0.4048 % | at most 0.7160 % (ss_hot) | at most 3 % |

| Mismatch samples | Corner | Samples | Mean | Standard deviation | Worst | Limit |
|---|---|---|---|---|---|---|
| residual | tt | 20 | 0.1233 mV | 0.004353 mV | 0.1324 mV | at most 4 mV, 20 samples |
| residual | ff_cold | 20 | 0.08874 mV | 0.004147 mV | 0.09718 mV | at most 4 mV, 20 samples |
| drift | tt | 20 | 6.032 mV | 0.8642 mV | 7.354 mV | at most 200 mV, 20 samples |
| drift | ff_cold | 20 | 2.488 mV | 0.8082 mV | 4.035 mV | at most 200 mV, 20 samples |
| node margin, full scale | ff_cold | 20 | 88.19 mV | 3.624 mV | 81.18 mV | at least 50 mV, 20 samples |

| Step for 150 mV bursts | extracted core (mV) | schematic core (mV), commit a765425 | extracted against schematic |
|---|---|---|---|
| tt | 299.3 | 337.5 | -11.3 % |
| ss_cold | 355.9 | 397.1 | -10.4 % |
| ff_hot | 248.0 | 284.4 | -12.8 % |
| ff_cold | 421.5 | 481.5 | -12.5 % |
| ss_hot | 209.4 | 233.2 | -10.2 % |

Generated by python/tables.py from build/signoff/kenit/spec/values.csv and build/signoff/core/spec/values.csv of the CI run of commit a765425 on 2026-12-26. The schematic steps come from the run named in the heading of the step table.
<!-- generated by python/tables.py end -->

The active power row is the VDD current of chan at tt, where the sequencer runs in d_cosim, so it leaves out the sequencer's standard cells. The routed sequencer's report_power at the typical library (sky130_fd_sc_hd__tt_025C_1v80, `make flow` at commit bee180a, Sequencer through the stock flow, Results) adds 33.3 uW at a 10 MHz clock and 152.0 uW at 50 MHz, so the chip draws 1.675 mW at tt with the nominal clock, and 1.794 mW at 50 MHz if the analog part draws the same.

The schematic column of the step table comes from `signoff sim signoff/kenit.toml chan --samples 0 --schematic` at commit a765425, which finished at all five corners (design review, D7). The drawn core's MIM fringe and gate wiring take 10.2 to 12.8% of the gain, and Cout is sized for the extracted core (design review, D5), so the schematic core's step lies above the step row's limits at tt and ff_cold, which judge the extracted core.

## Transfer and model

The real-number model (model/kenit_model.sv) takes its parameters from block runs on the extracted core at each corner: the splitter's two gains, the squarer's DC table scaled to K at 4 MHz with a quartic term fitted to a full-scale 4 MHz sine, K against the integrating node's voltage, Cout, the residual current Ires(V) after the null and the follower's transfer. Both windows of the model reset to one vcm, so its own zero-input step is exactly 0. The model bench of CI therefore runs the transistor channel with no input, adds that zero-input step to each of the model's steps over 16 amplitudes and fits them for the linearity row. The agree bench repeats the block runs and compares the model's 150 mV step with a transistor channel run for the agreement row.

The model's own step follows its fit through the origin against A² within 0.029% of full scale at tt, 0.286% at ff_cold and 0.019% at ss_hot, against the specification's 1.5%. With the channel's zero-input step added, as the model bench does, the linearity is 0.084% at tt and 0.313% at ff_cold. Model and transistors (extracted core) agree within 0.58% at 50, 100 and 150 mV at ff_cold and ss_hot, and within 0.22% on the 150 mV step at tt. These are model runs on the extracted core at commits d47c5a0 (`make model_record`) and 0553da8 (`make model_plots`), named in doc/model_record.md, apart from the ff_cold linearity with the zero-input step, which comes from `signoff sim signoff/kenit.toml model --corner ff_cold --samples 0` at commit 7ed1b21.

![Model step against burst amplitude at tt, ff_cold and ss_hot, with its fit through the origin against A² and the transistor steps of the extracted core marked](plots/model_transfer.png)

![Deviation of the model step from its fit through the origin, in % of the fitted 150 mV step, at tt, ff_cold and ss_hot](plots/model_linearity.png)

The plots are generated by `make model_plots` (python/plot_model.py). The model points come from the real-number model with its parameters from block runs on the extracted core, and the squares from channel runs on transistors with the extracted core. On the schematic, the transfer follows the square law within 0.20% of full scale at tt and 0.26% at ff_cold (doc/transfer.md, six amplitudes from 0 to 150 mV).

## Noise

The splitter's noise at the Cc plates, 10 kHz to 10 MHz, is a .noise estimate on the schematic and is the noise row of the table above. The resets also leave noise on held nodes, which ngspice's transient does not simulate, so it is estimated from .noise of each reset state on the schematic (doc/sampled_noise.md, `make sampled_noise` at commit aeb028f, with the pair gates held at VB in the deck's DC point).

Cout's two reset samples put 50.4 uV rms on the step at tt and 47.9 uV rms at ff_cold, and the pair gates' frozen difference 61.7 and 64.4 uV rms on the 150 mV step, 79.7 and 80.3 uV rms together. These are the reset samples alone. Cout also integrates the current noise of the squarer pair, the mirror and the sink through each window, so every result carries a further random error that is not estimated here, and the residual and drift figures, which come from noiseless transients, do not hold it. The sink gates' frozen noise drifts either window by 10.1 mV rms at tt and 12.3 mV rms at ff_cold.

The step keeps the Cout samples, because each window has its own reset, and the pair gates' sample, because it multiplies the echo in SIG alone. The sink gates' sample is shared by both windows and cancels in the step, but it moves each window's end value and so takes up part of the integrating node's range. Three times the ff_cold figure is 37 mV, inside the 200 mV drift row together with the worst simulated drift of 37 mV. An earlier version of the deck let the pair gates leak away from VB at its DC point, which gave 21.4 and 32.2 mV rms.

## Error budget

At tt the model splits the 150 mV step's error against its ideal value K·g²·∫vin² dt / Cout and the model's linearity into their sources, by running the model again with one effect taken out at a time. The residual, the noise, the ripple and the spread come from the channel runs and the records. The table is generated by `make error_budget` (python/error_budget.py), and doc/error_budget.md holds its runs and the model runs behind it.

<!-- generated by python/error_budget.py begin -->

| Error | Source | Figure | Comes from |
|---|---|---|---|
| step at 150 mV, against the ideal 314.74 mV | all sources in the model | -15.95 mV (-5.07%) | model, model runs |
| | residual bias current Ires(V), its slope at vcm_rst | -15.429 mV (-4.902%) | model, model runs |
| | residual bias current Ires(V), its bend away from that slope | -0.362 mV (-0.115%) | model, model runs |
| | squarer table against a square law of the same curvature | +0.367 mV (+0.117%) | model, model runs |
| | splitter gains against their mean | +0.081 mV (+0.026%) | model, model runs |
| | follower against unity gain | +0.006 mV (+0.002%) | model, model runs |
| | K against the node voltage | -0.532 mV (-0.169%) | model, model runs |
| | the effects together, beyond the sum of their shares | -0.079 mV | model, model runs |
| | integration of the model | -3.5e-08 mV | model, model runs |
| | model against the transistor channel | -0.167% | model and extracted core, agree bench |
| linearity, 0 to 150 mV | all sources in the model | -0.0262% FS at 150 mV | model, model runs |
| | residual bias current Ires(V), its slope at vcm_rst alone | below 0.0001% FS | model, model runs |
| | residual bias current Ires(V) as written, alone | -0.0440% FS at 150 mV | model, model runs |
| | squarer table as written, alone | +0.0609% FS at 150 mV | model, model runs |
| | splitter gains as written, alone | -0.0013% FS at 150 mV | model, model runs |
| | follower as written, alone | +0.0012% FS at 150 mV | model, model runs |
| | K against the node voltage as written, alone | -0.0445% FS at 150 mV | model, model runs |
| zero-input residual | all sources | 0.124 mV at tt, at most 0.250 mV (ff_hot), at most 0.132 mV in 40 mismatch samples at tt and ff_cold | extracted core, CI run, zero |
| | reset levels, signal window less reference window | +0.005 mV at tt, +0.252 mV at ff_hot | extracted core, CI run, zero |
| | of which vcm_rst at the two releases | +0.002 mV at tt, +0.123 mV at ff_hot | extracted core, CI run, zero |
| | drift, signal window less reference window | +0.119 mV at tt, -0.501 mV at ff_hot | extracted core, CI run, zero |
| sampled noise on the 150 mV step | reset samples alone (Cout and the pair gates' frozen difference), the current noise integrated in the windows is not estimated | 79.7 uV rms (0.027%) at tt, 80.3 uV rms at ff_cold | schematic, .noise estimate, sampled-noise record |
| VDD ripple, 30 mV pp at 3.3 MHz | edges 10 ns before each release and sample | 0.37% at tt, at most 0.91% (ff_cold) | extracted core, CI run, ripple |
| | twelve phases over one period at ff_cold | at most 0.714% (phase 08) | extracted core, ripple phase sweep record |
| step over the corners | process, supply, temperature and passives | 209.4 mV (ss_hot) to 421.5 mV (ff_cold), -30.0% to +40.8% of tt | extracted core, CI run, chan |
| signal-window rise under mismatch (the step less the idle reference window's result) | 20 fixed-seed samples at ff_cold | 412.4 to 427.4 mV, sigma 3.83 mV (0.91% of the mean 418.5 mV) | extracted core, CI run, headroom samples of headroom_mc |

Generated by python/error_budget.py (`make error_budget PARAMS=build/signoff/kenit/spec/agree/tt/model_params.txt CI=build/signoff/kenit/spec BUDGET_OUT=build/error_budget`, commit 7b38698); the runs behind each figure are named in doc/error_budget.md.
<!-- generated by python/error_budget.py end -->

## Layout

![Core layout: the matched nfet array at the bottom, the other nfets, the pfets with the interdigitated mirror, the coupling-capacitor array and Cout with its dummy ring at the top](plots/core_layout.png)

The core is 66698 um² (doc/layout.md). The picture is generated by `make layout_plot`.
