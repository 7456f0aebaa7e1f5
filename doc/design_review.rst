Design review
=============

The channel plan was reviewed before design work by reviewers who had only the specification and the plan, and once more later from a reading of the same two documents. This table keeps every failing case that held for the plan, the fix, and the run that now covers it. Figures are from the CI run (``.ci/run`` in a fresh clone, ``signoff run`` on signoff/kenit.toml and signoff/core.toml) of commit aa5e4c7, with the core extracted from its layout and the other blocks as schematics, unless a row names another run. Cases found later in our own runs are at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - R1
     - Drift budget did not close: kc was left out of K, and 0.5% systematic mismatch, 0.8% from gate injection and 2σ of 1.2% gave about 300 mV of drift against 200 mV.
     - high
     - Pair, replica and sink nfet_01v8 W = 4.6 µm, L = 13.1 µm (60 µm²). The sink's gates have the same Cc and init switch as the pair's. The current null (E3) later took the mismatch out of the zero-input current, so the lvt mirror is now sized for headroom (E4).
     - zero: drift at most 36 mV over the corners (ff_hot); drift_mc at most 7.6 mV (tt) and 4.1 mV (ff_cold) in 20 samples each.
   * - R2
     - Squarer stack did not fit at 1.62 V with a pfet_01v8 mirror.
     - high
     - Mirror and cascodes are pfet_01v8_lvt.
     - chan's node margin (the mirror's output device, its output cascode and the sink cascode at the end of a full-scale SIG): at least 80.7 mV over the corners (ss_cold) and 81.9 mV in 20 samples at ff_cold. ``make margins`` (doc/margins.md) gives the block margins with the node at 1.33 V.
   * - R3
     - OTA input windows too narrow with pfet_01v8 loads.
     - high
     - lvt loads and second stages, the splitter at its own level vsplit = 0.28·VDD, ota_out with a complementary folded-cascode input.
     - ``make margins`` (ota_range): least VDS − VDSAT of pair, tail and stage 81 mV (ota_out tail at ss_cold) over the range. chan: VOUT − Vint at the end of SIG is 3 µV at tt and at most 51 µV over the corners.
   * - R4
     - RST2 was not the same reset as RST1.
     - high
     - Cout is reset from its own buffer vcm_rst, which the splitter and VB never see. Phase lengths are set in time. The buffer's input filter is 0.3 µs so the kick of each reset is gone within the 2 µs reset, and the benches start after the power-up transient has settled.
     - chan and zero print vcm_rst at both releases, and the project row vcm_rst_diff holds their difference to the plan's 50 µV at every corner (G2). In the CI run of commit 21c3c64 they were 124 µV apart at tt and 299 µV at ff_hot, from the core's isink coupling. With vcm_rst shielded, the CI run of commit e5b2d8a gives −29.0 to −3.7 µV at four corners and 127.9 µV at ff_hot, which stands in signoff/pending. The residual row holds at 0.202 mV at most over the corners against 4 mV. ``make fast_clock`` (doc/fast_clock.md, extracted core at ss_cold with the sequencer and CLK at 50 MHz): vcm_rst 41.8 µV apart in chan and 38.4 µV in zero, step 355.1 mV against 355.0 mV at 10 MHz, residual 0.114 mV.
   * - R5
     - Per-window resets sample kT/C and VDD ripple.
     - high
     - Splitter and gate bias are initialised once, in RST1, splitter first; only the integrator resets in RST2.
     - ripple: the step changes by at most 0.70% (ff_cold) with a ripple edge 10 ns before any release or sample. ``make sampled_noise`` (doc/sampled_noise.md, .noise of each reset state on the schematic): the Cout samples and the pair gates put 77 µV rms on the 150 mV step at tt and 78 µV rms at ff_cold. The sink gates' sample cancels in the step but drifts each window (D8).
   * - R6
     - The locked corners hid the gain extremes.
     - high
     - ff_cold and ss_hot are locked corners, and the typical step is centred.
     - chan at all five corners: step from 209.4 mV (ss_hot) to 419.5 mV (ff_cold), 298.6 mV at tt.
   * - R7
     - The model had no coupling gain and could not show the nonlinear terms.
     - high
     - The model takes K from a core transient, Ires(V) as a table, the follower's transfer and a squarer table.
     - model and agree benches (CI, every corner): block runs on the extracted core, the model swept over 16 amplitudes in Icarus with the channel's zero-input step added (model), and the model's 150 mV step beside one transistor chan (agree). CI run of commit e5b2d8a: linearity at most 0.301% of full scale (ff_cold), 0.053% at tt; agreement at most 0.159% (tt). In the CI run of commit 21c3c64, before the model's zero-input step, quartic term and K against the node voltage (G3, G4), agreement was at most 0.37% and linearity at most 0.197%. ``make model_record`` (doc/model_record.md, commit d47c5a0) adds 50 and 100 mV at ff_cold and ss_hot: within 0.58%. The fault tests/faults/pcas_leg_width.patch moves the cascode bias so that Ires(V) falls away at the top of the node's range, and gave 2.65% at ff_cold in the CI run of commit 21c3c64 and 2.74% in the CI run of commit e5b2d8a against the 1.5% row (faults check of each run passed).
   * - R8
     - The ripple budget aimed at a term that cancels.
     - medium
     - ota_out and vcm_rst settle a 30 mV, 1 ns VDD edge; the ripple bench places edges before sampled instants.
     - ripple: at most 0.70% over the corners (ff_cold) against 3%. ``make ripple_sweep`` (doc/ripple_sweep.md, extracted core at ff_cold, twelve phases over one period): at most 0.714%.
   * - R9
     - The integrating node's range left out drift.
     - medium
     - Node range is the step plus systematic drift, with 50 mV of saturation margin on every device on the node.
     - Project row vint_margin (chan): at least 80.7 mV over the corners, with the step at most 419.5 mV (ff_cold).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - C1
     - At ff_cold a full-scale burst with mismatched drift runs the integrating node out of headroom, and no row combined the two.
     - high
     - The current null and the wider mirror with its cascode gate raised (E3, E4). headroom_mc now runs on the whole channel.
     - Project row headroom_mc (chan, 20 mismatch samples at ff_cold): least margin 81.9 mV.
   * - C2
     - The ripple bench tested one phase, with an edge only before the HOLD1 sample, and missed edges just before the reset releases.
     - medium
     - The ripple bench runs a clean channel and four rippled ones, with an edge 10 ns before the RST1 release, the RST2 release, the HOLD1 sample and the HOLD2 sample, and reports the largest magnitude of the step change.
     - ripple: 0.30% (ss_hot) to 0.70% (ff_cold); tests/test_ripple_change.py.
   * - C3
     - Signed figures let negative residual, ripple and agreement errors pass a lone maximum.
     - medium
     - residual_mv and drift_mv are magnitudes (drift the larger of the two windows), and ripple_pct is the largest magnitude of the four changes. linearity_pct is the largest magnitude of the deviations from the fit, and agree_pct the magnitude of the model's error on the 150 mV step.
     - tests/test_window_measures.py, tests/test_ripple_change.py and tests/test_linearity.py feed negative errors.

Review of the first channel
---------------------------

The first channel was reviewed in three parts (ordinary operation and energy linearity, limits and mode changes, budgets and simulation cost), each with its own runs at one corner at a time, and the change of the plan that answers it (the current null, the dump phase and the START hold-off) was then read once more against the specification and the plan. Rows E1 to E6 are the review's cases, and A1 and A2 are the faults that the second reading found in the plan before anything was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - E1
     - The channel benches were not converged. chan at ff_cold gave 413.5 mV at the bench's reltol 1e-7 and 429.7 mV with vntol 1e-10 and abstol 1e-15 (tt 297.7 against 300.8 mV), and two added par() measures moved the tt step by 0.95%. The transistor linearity over 0 to 150 mV read 0.86% (tt) and 1.27% (ff_cold) at the bench's settings. ngspice's default vntol of 1 µV, not reltol, set the charge kept on the floating gates.
     - high
     - Every channel bench takes benches/accuracy.inc: gear, reltol 1e-6, vntol 1e-11, abstol 1e-14, gmin 1e-15 and a 2 ns maximum step, the first setting at which tightening any one knob by one value moves the step by less than 0.1% at tt and ff_cold. The design failure note on floating-gate charge is corrected.
     - ``make convergence`` (doc/convergence.md, schematic at commit c76962c, before Cout was resized for the layout): the chosen setting moves by at most 0.045% at tt and ff_cold. On the first drawn core at tt (extracted before Cout was resized, copies of the run folder of ``signoff sim ... chan --corner tt``), vntol 1e-12 moves the step by 0.010% and a 1 ns maximum step by 0.037%; reltol 1e-7 stopped with a time step too small at a driver edge, so that direction is not confirmed on the extracted core. ``make transfer`` (doc/transfer.md, the same schematic): 0.20% (tt) and 0.26% (ff_cold) from the fit through the origin.
   * - E2
     - Harmless simulator messages voided runs: 4 of 31 chan runs of an amplitude sweep printed 'Error: time reversal' from the Icarus shim (30 to 64 ps back, near the SIG to HOLD1 edge), which reports only reversals longer than one tick of the Verilog precision, 1 ps in the first cut.
     - high
     - The co-simulated build has a 1 ns precision, and the ripple bench takes nothing out of its logs.
     - No run of the convergence sweep, the transfer (12 runs) or the CI run printed an ngspice error or a time reversal, and every chan, zero and ripple run of the CI run gave its figures.
   * - E3
     - Mismatch drift at ff_cold filled the node's range: σ 58 mV, worst 134 mV of 20 samples, 242 mV at three times the 95% bound of σ, against 200 mV. The mismatch rows ran at tt only.
     - high
     - The current null (doc/datasheet.md, Measurement sequence). residual_mc and drift_mc run at tt and ff_cold.
     - CI run, extracted core: residual_mc 0.28 to 0.30 mV (tt) and 0.23 to 0.25 mV (ff_cold), drift_mc 3.8 to 7.6 mV (tt) and 0.85 to 4.1 mV (ff_cold), each over 20 samples.
   * - E4
     - Headroom at 1.62 V (C1, R2, R9). The converged margin on the integrating node at the end of a full-scale window at ff_cold was 31 mV nominal and −74 mV on the worst of 20 mismatched samples, against 50 mV.
     - high
     - The current null, then the lvt mirror at W = 112 µm, L = 4.5 µm (W/L 25) with its cascode gate raised by a wider bias diode (W = 5.5 µm, L = 2 µm), so that the mirror and its output cascode each keep about 60 mV at ff_cold. headroom_mc moves onto the whole channel (chan.vint_margin_mv, 20 samples at ff_cold), and the project row vint_margin holds the same figure to 50 mV at every corner. The margin is read from the core's nets and from same-size twins of the devices, because the extracted core's devices are renumbered.
     - CI run, extracted core: vint_margin at least 80.7 mV (ss_cold) over the corners, headroom_mc at least 81.9 mV in 20 samples at ff_cold.
   * - E5
     - A START 2 µs after the RST_N release gave 2.81 mV of residual at ss_cold and 0.89 mV at tt (0.03 to 0.05 mV normally), because vcm_rst was still settling (1.2 mV apart at the two releases).
     - medium
     - DONE stays low for 10 µs after the RST_N release and START is ignored until then (A2).
     - ``make cases`` (doc/cases.md), extracted core: with a START 2 µs after the RST_N release, DONE rises once at 10.41 µs, SIG starts where the normal START puts it (within 0.35 ns), and the residual equals the zero bench's (0.288 mV at tt, 0.116 mV at ss_cold).
   * - E6
     - A 50 mV DC step at VIN halfway through SIG passes the 10 Hz input coupling and is squared (step 105 mV, reference drift 418 mV).
     - low
     - None in the circuit, because DC at VIN is outside the specification. The datasheet states that VIN carries no DC step during a measurement and gives the overload recovery.
     - Datasheet, operating notes. ``make cases`` (doc/cases.md): after a measurement of 1 V bursts the next 150 mV measurement gives 298.58 mV against 298.63 mV after a normal one (0.017%, tt).
   * - A1
     - As first planned the dump switches followed intg and stayed closed through RST1. The follower would then hold the joined node at mid-rail while the null ties it to the sink gates, so at tt the sink gates would be written to 0.90 V instead of about 0.75 V, the sink would take about 10 µA against the mirror's 4 µA, and vint would fall to the sink cascode's floor 0.5 µs into each window.
     - high
     - A registered dump control one clock apart from null and intg: the dump path opens at 1.1 µs, the null runs from 1.2 to 1.8 µs, the dump path closes at 1.9 µs and intg at 2.0 µs (10 MHz).
     - zero prints the sink minus mirror current on the dump path: the mean over HOLD1 is between −5.2 nA (ss_cold) and +9.0 nA (ff_hot) at the five corners against the mirror's 4 µA, and 0.23 nA at ff_cold; at the end of RST1 it reads −55 to −127 nA, because the stack is still recovering from the break-before-make gaps around the null. Only SIG follows those gaps, so what the recovery leaves is inside the residual (at most 0.29 mV). drift and drift_mc as in E3. The fault null_driver_on_dump (the null switches driven by the dump control) fails drift.
   * - A2
     - Holding an early START would delay SIG by up to 10 µs with no sign of it. The microcontroller fires the transducer a fixed time after START, so with START 4 µs after RST_N only eight bursts would fall in SIG (step about 20% low), and a burst during the null would be stored on the sink gates.
     - medium
     - START is ignored, not held, while DONE is low after reset, and DONE high means ready for START.
     - The early-START case of E5 shows SIG where the normal START puts it. seq (CI): the self-checking bench raises START before DONE after the RST_N release and in every phase of a measurement, at 10 and 50 MHz, and checks that each is ignored and that SIG follows the first START after DONE by the same number of clocks; failures 0. The fault tests/faults/null_in_rst2.patch gives 24 failures.

Review of the first release and the second release plan
-------------------------------------------------------

The first release (the channel on transistors at five corners, the core drawn and extracted, the model, the sequencer and the flow) was read and run in three parts, each in its own copy at one corner at a time: the circuit on the extracted core, the layout, and the model with the logic. The plan of the second release (power-down and wake-up, the window length, CI back to 30 minutes, the rest of the channel drawn) was then read against the specification and the plan. Rows G1 to G9 are the first release's cases and P1 to P5 the plan's. Rows whose part belongs to a later release name the test that will cover it, and their parts are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - G1
     - One m5 wire routed over the core's Cc arrays couples into both sink gates: −63 nA of idle current, about −209 mV of drift in a 30 µs window (extracted core_idle at tt with a wire added). Nothing in the cell stops a parent from routing there.
     - high
     - A grounded m5 shield over the Cc and Cout arrays (or an m5 obstruction in the LEF), with the step re-centred for the shield's plate capacitance. It is drawn with the rest of the channel, and listed in signoff/pending (core_shield) until then.
     - Planned: a core run with a wire over the arrays (drift change under 1 mV at tt) and the step at tt.
   * - G2
     - vcm_rst at the two reset releases was 40 to 299 µV apart over the corners, against the plan's 50 µV. The extracted isink to vcm_rst was 22 fF, and isink steps when the dump path closes at 1.9 µs.
     - medium
     - Each vcm_rst track of the core runs between two vss tracks, and isink to vcm_rst fell from 22.3 to 0.13 fF (extracted). What is left at ff_hot is a kick through the devices around vint when the dump path closes. Closing it 0.1 µs earlier gave 32.7 µV at ff_hot but raised the residual there from 0.157 to 0.422 mV, so the sequencer was left as it is (doc/failures, the note on the vcm_rst kick).
     - Project row vcm_rst_diff on zero at every corner, and the residual rows. CI run of commit e5b2d8a (zero, extracted core): −4.6 µV at tt, −29.0 µV at ss_cold, +127.9 µV at ff_hot, −3.7 µV at ff_cold and −28.1 µV at ss_hot, so the row is met at four corners and stands in signoff/pending at ff_hot. The residual is 0.126 mV at tt (0.252 mV before) and at most 0.202 mV (ss_hot).
   * - G3
     - The model had no zero-input step: both windows reset to one vcm and share Ires(V), so A = 0 gave exactly 0, while the transistors give −0.59 mV (schematic) and +0.25 mV (extracted) at tt. Linearity through the origin then read 0.20% and 0.084% on transistors against the model's 0.040%.
     - medium
     - The model bench runs one zero-input channel beside its block runs and the model adds that step to every step before the fit.
     - model bench at every corner (linearity). CI run of commit e5b2d8a: the channel's zero-input step is +0.126 mV at tt and −0.202 to +0.102 mV over the corners, and the linearity with it is 0.053% at tt and at most 0.301% (ff_cold), against 0.20% (tt) and 0.26% (ff_cold) from the transistor transfer on the schematic (doc/transfer.md).
   * - G4
     - The model's K ignored the node voltage (on transistors K falls 0.59% at tt and 0.70% at ff_cold at +0.45 V on the node), and its squarer table was scaled only at the origin, which misread the 4 MHz bend at 150 mV.
     - medium
     - K against the node voltage as a third table from the core run, and the table's quartic term fitted to one full-scale point at 4 MHz.
     - ``make model_record`` (doc/model_record.md) at ff_cold and ss_hot, 50, 100 and 150 mV (commit d47c5a0): at ff_cold the model lies −0.58, −0.46 and −0.14% from the transistors, against −0.62, −0.34 and +0.19% before the change (commit f6317a0, before D8), and at ss_hot +0.21, −0.15 and −0.15%. Between 100 and 150 mV the transistors at ff_cold still compress 0.32 points more than the model, against 0.53 before. The model bench gives K at +0.45 V as 0.994 of K at vcm_rst at tt and 0.993 at ff_cold, and a quartic term of −0.13% and −0.10%.
   * - G5
     - The splitter's pseudo-resistors were about 0.72 Gohm at ff_hot, a corner of 124 Hz against the plan's 10 Hz, so frozen offsets relaxed 2.4% between the windows.
     - low
     - Each splitter path is one pair of lvt PMOS with its well at VDD, as at the pair gates (doc/failures, the note on the splitter's pseudo-resistors).
     - Project row pseudo_r_corner (pseudo_r bench, every corner). CI run of commit e5b2d8a: at most 0.127 Hz (ff_hot, the core's pair gate gn), and 0.0002 to 0.0008 Hz at the other corners, where leakage and ngspice's gmin set the figure. chan at tt gives 299.6 mV.
   * - G6
     - The core has no LEF, its 20 pins are m2 labels inside the cell, and it has no vdd or vss straps and single vias, so a parent cannot place it. The Cc arrays have no dummies and a smaller unit than Cout.
     - medium
     - Edge pins, straps, doubled vias and a LEF abstract, with Cc dummies and one unit size. Drawn with the rest of the channel, and listed in signoff/pending (core_lef) until then.
     - Planned: the core's LEF through its lef key, DRC and LVS in signoff/core.toml.
   * - G7
     - The sequencer bench checked that every START had the latency of the first, not its value, so an extra synchroniser stage passed. No bench asserted RST_N during a measurement. The linearity tests passed when the reference step was the largest measured step or the fitted step at the largest amplitude.
     - low
     - The bench checks START to the fall of DONE (3 clocks) and START to SIG (3 clocks plus RST1 from its time parameter, 23 clocks at 10 MHz and 103 at 50 MHz), and asserts RST_N once a third of the way into SIG (every output at rest at once, DONE low for exactly the wake time, an early START ignored, the next step equal to the first). Two known answers pin the reference step.
     - seq (CI): failures 0. On patched copies outside CI an extra synchroniser stage gives 20 failures and a wake one clock short 6. tests/test_linearity.py: +1.2 mV at 50 mV on 0, 50 and 100 mV gives 0.375675%, and +3.0 mV at 150 mV on the 16 amplitudes gives 0.714060% on the 300 mV square law (the figure of 0.427642% in the review needs a 501.5 mV full-scale step and was not used).
   * - G8
     - Records cited machine paths and a commit that had uncommitted changes, a 0 V meter source sat in the product netlist, and active power left out the logic.
     - low
     - Records and their generators name the make target and a commit. The meter is in benches/channel.inc, which takes the channel one level below kenit. The flow counts max slew, capacitance and fanout with its DRC and antennas, and the datasheet adds the sequencer's power from report_power.
     - Reading every record, the pending list and the datasheet: no project file names a machine path, apart from the default of $PDK_ROOT in three scripts. The error budget, first made from an uncommitted tree, is remade from the CI run of commit e5b2d8a. flow (CI): violations 0 with the new counts. The datasheet gives 21.0 µW at 10 MHz and 97.8 µW at 50 MHz for the sequencer (``make flow`` at commit a7a9b34).
   * - G9
     - The chan and zero operating points converge only by ngspice's transient fallback, at every corner.
     - low
     - None in the circuit. At the benches' tolerances (reltol 1e-6, vntol 1e-11, abstol 1e-14) Newton does not converge from gmin stepping either, and with the default tolerances true gmin stepping reaches the point. The question is whether a start from the fallback differs from a start from that point once IDLE has run.
     - ``make operating_point`` (doc/operating_point.md, commit 05c51fe): started from the true-gmin-stepping point with every node set, chan moves by +0.022% (tt) and −0.001% (ff_cold) and the zero-input residual by +14 and −6 µV, against 0.1% and 0.04 mV, so IDLE sets every node before START and the benches keep the fallback.
   * - P1
     - Splitting the model bench into model and agree broke the locked agreement row, which read model.agree_pct.
     - high
     - The lock now reads agree.agree_pct with the same 3%. The model bench keeps the block runs and the model sweep (linearity), and the agree bench repeats the block runs and runs the model and the transistor channel at 150 mV.
     - agreement row on the agree bench at every corner. CI run of commit e5b2d8a: at most 0.159% (tt, 299.13 mV from the model against 299.61 mV from the transistors), 0.009 to 0.121% at the other corners. The linearity fault still reruns only the model bench.
   * - P2
     - A 60 µs window doubles the sampled sink-gate drift (21 to 32 mV rms at 30 µs from .noise, so 43 to 64 mV rms), and three sigma of it plus the worst simulated drift is about 267 mV against 200 mV. At ff_cold the node's 50 mV margin is lost on about one part in five.
     - high
     - WIN is built (30, 15, 7.5 and 60 µs, taken with START), with the sequencer bench over every code at 10 and 50 MHz and the win_decode fault. Three sinks of lower gm were tried (rows W7 to W10), and none holds 60 µs. No window of at least 45 µs holds with the present sink, so code 11 stays 60 µs, the datasheet says that it does not hold, and window_length stays in signoff/pending.
     - Sequencer bench (seq_bench) and the win_decode fault; agree_short on the transistor channel at 7.5 µs at tt, ff_cold and ss_hot. The reset_noise deck of the first window record held the pair gates away from VB at its DC point, and with that corrected the sampled sink-gate drift is 10.1 and 12.3 mV rms a window at 30 µs (tt, ff_cold). `make window_records` at commit 0524dc1 (doc/window_records.md, extracted core): at 60 µs the drift with its sampled part is 138.3 mV against 200 mV, and the node margin less three sigma is 16.0 mV at ff_cold and 37.0 mV at ff_hot against 50 mV. On the schematic (the note on the sink for the 60 µs window) the margin is 33.2 mV at 45 µs, and the longest window that holds is 31.8 µs.
   * - P3
     - The CI budget did not close: counted in chan-equivalents the second release's benches are about 60 plus the zero runs, and each drawn block adds to every run.
     - medium
     - The run-time profile and a per-bench budget from the CI run (doc/run_times.md). Zero-input runs at their own 10 ns setting, a headroom deck that stops after HOLD1, the model and agree benches, the ripple bench first.
     - doc/run_times.md: the profile of one chan run, and the budget of the CI run of commit e5b2d8a, 98 chan-equivalents in 93 minutes (it ended SIGNOFF FAIL when the ripple command at tt passed its 45 minutes with its runs one after the other, and the command now has 90), and the three recorded runs, the best 87.1 minutes at commit ee9a622. The rows' own mismatch samples and ripple runs are about 68 of them, and eight runs side by side cost each about 1.3 times its CPU alone, so 30 minutes is out of reach on 8 cores and ci_time stays in signoff/pending with 87.1 minutes.
   * - P4
     - The power-down budget took the logic's leakage from the flow's −40 °C corners and counted too little lvt PMOS.
     - low
     - The bias block pulls its lines to the rails, a series PMOS opens the vcm divider and nfets pull vcm_rst and VOUT to VSS, all standard-Vt at L = 0.5 µm, driven from the PD pin through a kit buffer. The logic's leakage comes from report_power on the routed sequencer at ff_100C_1v95 (1.41 µA at 1.95 V) and tt_025C_1v80 (0.55 nA), `make flow` at commit 639faa6, and the datasheet adds it. The squarer mirror's gate inside the drawn core is not tied to VDD in power-down (signoff/pending, pd_lvt_gates).
     - pd bench, rows pd_current_tt and pd_current at every corner (0.838 µA at ff_hot, 4.3 nA at tt, extracted core, `make convergence_pd` at commit ba1247b), and the pd_pulldown_polarity fault (52 to 57 µA at every corner on its patched copy).
   * - P5
     - A switch across each filter resistor cannot give a 5 µs wake, because the divider's Thevenin resistance equals the filter's. vcm_rst and the integrating node float in power-down.
     - low
     - vcm_rst pulled to VSS in power-down. vref and vsplit are precharged from a copy of the divider for the first microsecond of the wake (sequencer output PRE). The wake time stays 10 µs (plus the two clocks of the release synchroniser), because the divider's mismatch leaves up to 0.33 mV at 5 µs (row W3, signoff/pending wake_5us).
     - wake bench, row wake_step at tt, ss_cold and ff_hot (extracted core, the README's table from the CI run named there), which also prints the wake time from the PD release to DONE. The pair gates' pseudo-resistor middle nodes in the core and the filters were the two causes (failure note on the wake, rows W1 to W5), and both are fixed.

Review of the wake and the longest window
-----------------------------------------

The fixes for the wake (the pseudo-resistor nodes and the precharge of the filters) and the plan for the 60 µs sink were read against the specification and the plan before they were built. Rows W1 to W12 are its cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - W1
     - The wake row already failed at ss_cold with the 10 µs wake (0.80%), all of it from vref and vsplit 0.19 and 0.21 mV short at the first START, and the precharge was planned only as the route to 5 µs.
     - high
     - The precharge is built for the 10 µs wake and judged there first (doc/precharge.md). A longer wake was not needed.
     - wake (CI) at ss_cold: 0.0033% with the precharge alone (commit 876448d), from 0.796%; the merged design in the CI run named in the README.
   * - W2
     - A standard-Vt switch is off at mid-rail at ss_cold and 1.62 V, so a precharge through one does least at the corner that needs it; one shared string would join vref and vsplit.
     - high
     - One string for each node. The gate between each string's tap and its filter node is an lvt transmission gate (nfet_01v8_lvt 5 µm, pfet_01v8_lvt 10 µm), sized at ss_cold. The rail switches at the string's ends stay standard-Vt, because the open string puts up to 1 V across them and an lvt PMOS there leaked 9.2 µA at ff_hot in a first cut.
     - wake at ss_cold 0.0033%; pd at ff_hot 0.8388 µA against 0.838 µA before (commit 876448d).
   * - W3
     - A 1 µs precharge leaves 4 µs of a 5 µs wake to divide its error by about 12, so the string must land within about 1 mV, and mismatch of the divider counts.
     - medium
     - Each string is the divider's own four resistors, five of each in parallel (twenty in the first cut, which slowed every channel run). The product's wake stays 10 µs, because with mismatch the precharge lands up to 7 mV from the divider's settled level, whose own single resistors spread as much.
     - vcm deck alone, ten fixed-seed samples at ss_cold and ff_hot (doc/precharge.md): vref and vsplit within ±18 µV of their levels 10 µs after the release at ss_cold, up to 0.33 mV off at 5 µs. wake_5us stays in signoff/pending.
   * - W4
     - ibn_pcas and VB also restart from zero, and the precharge cannot help them.
     - medium
     - None needed at 10 µs. The wake deck's probes give the last time each node is 100 µV from its level.
     - wake probes at ss_cold (commit 876448d): ibn_pcas 3.95 µs, VB 5.03 µs, vref 6.35 µs, vsplit 6.47 µs, vcm_rst 5.73 µs.
   * - W5
     - The pair gates' pseudo-resistors in the core have middle nodes of the same construction as the splitter's, which collapse in power-down as well.
     - medium
     - This was the larger part of the ff_hot error. Each core middle node gets a minimum complementary switch to VB driven by init_bias, drawn in the core (commit 50b7f72). The same switch on the splitter's middle nodes (commit 0ff46a5) left the row at 4.225% and was taken out.
     - wake at ff_hot 0.044% with the core switches alone, from 4.21% (commit 50b7f72); failure note on the wake.
   * - W6
     - The new switch puts junctions and a release charge on a node whose rest level is set by a pA balance, so residual and drift may move.
     - low
     - The switch is minimum size and complementary and goes to VB, so its junctions load the middle node and not the gate.
     - zero at commit 50b7f72: residual 0.117, 0.089, 0.157 and 0.251 mV at tt, ff_cold, ss_hot and ff_hot (0.125, 0.100, 0.202 and 0.159 before); residual_mc and drift_mc in the CI run.
   * - W7
     - A higher-VOD sink would start its null about 100 mV from balance if its gates are still initialised to the pair's VB.
     - high
     - Each attempt gave the sink its own diode for the init level (doc/failures, the note on the sink for the 60 µs window).
     - sink_null and zero at ss_hot on the schematic, attempts 1 to 3 (commits 27f5702, e679b64, cc2f270).
   * - W8
     - Lower gm and more Cc slow the null, which must still leave under 1%.
     - medium
     - Measured on every attempt at ss_hot. None of the three attempts that lowered gm kept the null under 1%.
     - sink_null at ss_hot: 28.7%, 40.7% and 3.5% left (attempts 1 to 3).
   * - W9
     - The node margin is the binding test for code 11, and drift scales with the window, so 45 µs was not shown either.
     - high
     - Records at 60 and 45 µs. With the reset_noise deck's DC point corrected, the present sink on the extracted core keeps the drift at 138.3 mV at 60 µs, sampled part included, but the node margin less three sigma of that drift is 16.0 mV at ff_cold and 37.0 mV at ff_hot. On the schematic the margin is 33.2 mV at 45 µs. No window of at least 45 µs holds, the top of the node's range is set by the mirror, and window_length stays in signoff/pending.
     - window_zero, window_headroom and reset_noise on the schematic (commit 321cf78); `make window_records` on the extracted core at commit 0524dc1 (doc/window_records.md).
   * - W10
     - A higher sink VOD raises the sink cascode's floor.
     - medium
     - The floor margins were recorded with the drift taken off downward.
     - window_headroom on the schematic: floor margins of 121 mV or more at every window and corner run.
   * - W11
     - PRE decoded from the counter could glitch, and the sequencer bench covered it only after a clean release.
     - low
     - PRE comes from a register that the synchronised reset clears at once. The bench checks it on every clock at 10 and 50 MHz, with PD in DONE, a short PD inside PRE and RST_N inside PRE.
     - seq (CI): failures 0, reset_unknowns 0; three edits of the RTL on a copy gave 64, 102 and 112 failures. flow at commit 876448d: 0 violations, slack 0.2377 and 0.1403 ns.
   * - W12
     - A redrawn core and 60 µs runs add to every CI run.
     - low
     - The 60 and 45 µs runs are make targets. The core gains four small devices only.
     - CI time in doc/run_times.md.

Found in our own runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows now
   * - D1
     - vsplit was still settling from the first bias init when RST1 sampled it, and its drift reached the pair through the inverting stage.
     - high
     - Divider four times lower in impedance, 1 µs filters, benches start at 10 µs.
     - chan and zero; note in doc/failures.
   * - D2
     - A common-mode drift of the splitter outputs moved the pair's gates but not the sink's.
     - high
     - Each sink gate has half of Cc to vpos and half to vneg, so it follows their common mode.
     - chan drift in the idle window 13 mV at tt; note in doc/failures.
   * - D3
     - At ngspice's usual accuracy the pair's floating gates gain charge with every burst, a fault of the simulation and not of the circuit, which halved the step.
     - high (for the benches)
     - Every channel bench runs at the setting that the convergence sweep chose (E1), with xtrtol 7.
     - note in doc/failures; ``make convergence`` (doc/convergence.md).
   * - D4
     - The small-signal benches took the splitter's DC point from the held-off pseudo-resistors against the init switches' junctions, which left the outputs 130 to 180 mV from vsplit at ss_cold.
     - low (for the benches)
     - stab and noise set the DC point with 10 Gohm (noiseless in noise) across Cf and from the non-inverting stage's input to vsplit, as the init switches set it in the channel.
     - stab and noise at every corner in the CI run; note in doc/failures. Found in the crossings run.
   * - D5
     - The extracted core gave a step 13% low (260.5 against 300.9 mV at tt): the MIM fringe adds 5.4% to Cout, wiring on the pair gates lowers kc, and the splitter outputs carry more load.
     - high
     - Cout's units went from 24.45 to 23.06 µm, which centres the extracted step.
     - step_tt 298.6 mV and step 209.4 to 419.5 mV on the extracted core in the CI run; note in doc/failures.
   * - D6
     - On the first drawn core, a pseudo-resistor's midpoint ran beside dump_b (6 fF), so each dump edge recharged the pair gate gn and the two windows started from different gate voltages: 5.05 mV of residual at ff_hot against 0.07 mV on the schematic.
     - high
     - The layout script guards both midpoints with vss like the gates, leaving at most 0.33 fF to a control line.
     - residual at most 0.29 mV over the corners on the extracted core in the CI run; note in doc/failures.
   * - D7
     - chan on the schematic at ff_hot, at the converged setting, stopped 24.4 µs in with a time step too small at an inner node of the intg driver's sky130_fd_sc_hd__buf_2 (``signoff sim signoff/kenit.toml chan --samples 0 --schematic`` at commit aa5e4c7). The extracted runs at the same corner finish, and so did every run of the CI run.
     - low
     - None. The case was never reduced to a cause. Only the extracted core is signed off, and a signed-off run that stopped this way would be void, not passed.
     - ``signoff sim signoff/kenit.toml chan --corner C --samples 0 --schematic`` at commit c1330e7 (the splitter's pseudo-resistors of G5 and the meter of G8 in place) finishes at all five corners, ff_hot with a step of 284.0 mV, so the case no longer occurs and has left signoff/pending. What removed it was not traced.
   * - D8
     - The null freezes the sink gates' noise, and each window drifts by gm·v·30 µs / Cout: 141 µV rms frozen on the gates at tt and 165 µV rms at ff_cold, so 33 mV and 60 mV rms of drift per window (``make sampled_noise``, schematic .noise at commit 8ab1527). Both windows hold the same sample, so the step keeps none of it, but three times the ff_cold figure is 181 mV against the 200 mV drift row, which the noiseless transient benches do not hold. The largest shares are the p-cascode bias leg's units (xbias.xmn5a and xmn5b, 66 µV each at tt) and the p-cascode bias diode (xrep.xm16, 47 µV).
     - medium
     - An 8 pF MIM from ibn_pcas to vdd puts the line's pole near 0.6 MHz. The line still settles to 1 mV within 3.8 µs of power-up at ss_cold (bias_startup in records/kenit_records.toml).
     - ``make sampled_noise`` (doc/sampled_noise.md): 91.8 and 89.4 µV rms, a drift of 21.4 and 32.2 mV rms. chan at tt on the extracted core 298.6 mV; note in doc/failures.
   * - D9
     - The sequencer moves the mirror output from dump to intg at the start of SIG and REF, and back at the start of HOLD1 and HOLD2, on one clock edge, while the plan has each path open one clock before the next one closes. The controls are registered on the same edge, so their buffers can overlap by some tens of ps.
     - low
     - None. Both paths lead to the integrating node's own copy: the dump node is the follower's output, which stays within 51 µV of Vint over the corners (R3), so an overlap moves almost no charge. A clock of break before make would instead leave the mirror output open for 100 ns, and the mirror would pull it to VDD. The dump-null overlap that A1 guards against stays one clock apart.
     - seq (CI) checks at every clock edge and after every change of the controls that dump, null and intg are never closed together in the RTL. chan and zero simulate the buffered controls with their real edges, so their residual (at most 0.29 mV over the corners) and step include whatever the overlap does.
   * - D10
     - The first model interpolated the squarer table bilinearly on a vpos × vneg grid. Along the differential diagonal that is the chord of the parabola, which read about 21% high at full scale on a 50 mV grid and misstated small amplitudes by more.
     - high (for the model)
     - The model bench takes the table on the differential and common-mode axes at the Cc plates, and the model interpolates it with a cubic rule along vd (Catmull-Rom on the uniform axis, exact for a square law) and linearly along vc, scaled so that its curvature at the origin is K.
     - seq (CI): on the hand-made square-law table of tests/cases/model_params_sample.txt the model's 150 mV step lies within 2% of the closed form K·g²·∫vin²dt/Cout (0.295 V against 0.296 V). model bench at tt (commit 17975d9): 298.64 mV against the extracted channel's 298.61 mV.
   * - D11
     - stab's voltage injection read about 20 deg high. By double injection (commit efdc3b6) the non-inverting stage had 56.8 deg at ff_cold.
     - low
     - Double injection, OTA zero resistor 1.7 kohm.
     - stab, CI run of commit a765425: at least 66.8 deg. tests/test_loop_gain.py.
