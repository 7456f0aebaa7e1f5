Design review
=============

The channel plan was reviewed before design work by reviewers who had only the specification and the plan, and once more later from a reading of the same two documents. This table keeps every failing case that held for the plan, the fix, and the run that now covers it. Figures are from the schematic, in the CI run (``signoff run signoff/kenit.toml``) of commit af2bbbe, unless a row names another run. Cases found later in our own runs are at the end.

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
     - Pair, replica and sink nfet_01v8 W = 4.6 µm, L = 13.1 µm (60 µm²), lvt mirror W = 56 µm, L = 18 µm. The sink's gates have the same Cc, pseudo-resistors and init switch as the pair's.
     - ``make margins`` (core_kc): kc = 0.845, pair current 3.97 µA, ε = 0.05% at tt, within ±0.05% at the 1.62 V corners. zero: drift at most 18 mV over the corners; drift_mc at most 113 mV in 20 samples.
   * - R2
     - Squarer stack did not fit at 1.62 V with a pfet_01v8 mirror.
     - high
     - Mirror and cascodes are pfet_01v8_lvt.
     - ``make margins`` (core_op, vd = ±kc·150 mV, node at 1.33 V): pair at least 133 mV, NMOS cascode at least 125 mV. The mirror's output device keeps 0.05 to 20 mV and its output cascode −93 to −20 mV at the three 1.62 V corners (44 and 101 mV at tt), so the stack still does not hold the node at 1.33 V (see R9 and C1). Open, listed.
   * - R3
     - OTA input windows too narrow with pfet_01v8 loads.
     - high
     - lvt loads and second stages, the splitter at its own level vsplit = 0.28·VDD, ota_out with a complementary folded-cascode input.
     - ``make margins`` (ota_range): least VDS − VDSAT of pair, tail and stage 81 mV (ota_out tail at ss_cold) over the range. chan: VOUT − Vint at the end of SIG is 3 µV at tt and at most 51 µV over the corners.
   * - R4
     - RST2 was not the same reset as RST1.
     - high
     - Cout is reset from its own buffer vcm_rst, which the splitter and VB never see. Phase lengths are set in time. The buffer's input filter is 0.3 µs so the kick of each reset is gone within the 2 µs reset, and the benches start after the power-up transient has settled.
     - chan and zero print vcm_rst at both releases: at most 23 µV apart (chan, ss_cold), 1 µV at tt. The 50 MHz sequencer is built but no bench runs it yet (listed).
   * - R5
     - Per-window resets sample kT/C and VDD ripple.
     - high
     - Splitter and gate bias are initialised once, in RST1, splitter first; only the integrator resets in RST2.
     - ripple: the step changes by at most 0.72% (ff_cold) with a ripple edge 10 ns before any release or sample. The datasheet estimate of the sampled noise is not made yet (listed).
   * - R6
     - The locked corners hid the gain extremes.
     - high
     - ff_cold and ss_hot are locked corners, and the typical step is centred.
     - chan at all five corners: step from 202 mV (ss_hot) to 414 mV (ff_cold), 298 mV at tt.
   * - R7
     - The model had no coupling gain and could not show the nonlinear terms.
     - high
     - The model takes K from a core transient, Ires(V) as a table, the follower's transfer and a squarer table.
     - Not built yet (pending: model).
   * - R8
     - The ripple budget aimed at a term that cancels.
     - medium
     - ota_out and vcm_rst settle a 30 mV, 1 ns VDD edge; the ripple bench places edges before sampled instants.
     - ripple: at most 0.72% over the corners against 3%. The recorded phase sweep is not built yet (listed).
   * - R9
     - The integrating node's range left out drift.
     - medium
     - Node range is the step plus systematic drift, with 50 mV of saturation margin on every device on the node.
     - chan prints the least margin on the node at the end of SIG: 212 mV at tt, 18 mV at ff_cold with a 414 mV step. Open, listed.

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
     - None yet. The suggested fix (null the mirror minus sink current in RST1 with a correction held on the sink gates, then lower the mirror's overdrive) is a design change for the next issue.
     - Project row headroom_mc (bench headroom, core with its bias, vcm and follower, ideal splitter outputs, 20 mismatch samples at ff_cold): least margin −74 mV, rise up to 563 mV. Open, listed.
   * - C2
     - The ripple bench tested one phase, with an edge only before the HOLD1 sample, and missed edges just before the reset releases.
     - medium
     - The ripple bench runs a clean channel and four rippled ones, with an edge 10 ns before the RST1 release, the RST2 release, the HOLD1 sample and the HOLD2 sample, and reports the largest magnitude of the step change.
     - ripple: 0.22% (ss_cold) to 0.72% (ff_cold), with the edge before the RST2 release the worst at every corner, an instant that the former bench never tested; tests/test_ripple_change.py.
   * - C3
     - Signed figures let negative residual, ripple and agreement errors pass a lone maximum.
     - medium
     - residual_mv and drift_mv are magnitudes (drift the larger of the two windows), and ripple_pct is the largest magnitude of the four changes. linearity_pct and agree_pct are to be magnitudes too; the rule is written into the pending model entry.
     - tests/test_window_measures.py and tests/test_ripple_change.py feed negative errors.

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
     - chan, ripple and headroom run at reltol = 1e-7 (with xtrtol 7), which costs CPU time (doc/run_times.md).
     - note in doc/failures, with the accuracy sweep.
