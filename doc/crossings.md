# Crossing corners

The locked corners pair slow transistors with high passives and fast transistors with low passives, and put every cold corner at 1.62 V. The specification allows any supply from 1.62 to 1.98 V and any temperature from -20 to 85 C, and the kit's resistors and capacitors vary apart from its transistors. We ran each block's shortest bench at the combinations inside those ranges that the locked corners leave out.

The crossings live in crossings/kenit_crossings.toml. It names the same cells, schematics and bench decks as signoff/kenit.toml and holds the specification's rows for those benches with their limits unchanged, plus the project's row on the integrating node's margin. It is kept out of signoff/, so CI does not run it, and it does not include the locked limits, because an included corner list cannot be overridden.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 | -20 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ss_cold_1v62_rc_low | ss | 1.62 | -20 | low |
| ss_cold_1v98_rc_low | ss | 1.98 | -20 | low |
| ss_hot_1v62_rc_low | ss | 1.62 | 85 | low |
| ss_hot_1v98_rc_low | ss | 1.98 | 85 | low |
| ff_cold_1v62_rc_high | ff | 1.62 | -20 | high |
| ff_cold_1v98_rc_high | ff | 1.98 | -20 | high |
| ff_hot_1v62_rc_high | ff | 1.62 | 85 | high |
| ff_hot_1v98_rc_high | ff | 1.98 | 85 | high |

## Running

`make crossings` runs chan and zero for the core, stab for the four feedback loops and noise for the splitter, once at each crossing with no mismatch. Every run is its own `signoff sim crossings/kenit_crossings.toml BENCH --corner CROSSING --samples 0 --out OUT/CROSSING_BENCH`, three at a time, and OUT is build/crossings unless CROSSINGS_OUT is given. The target prints every row's verdict as signoff gives it.

The ripple bench is left out because it is too long for this sweep. Each of its corners runs a clean channel and four rippled ones, and a rippled run takes about 1.6 times the CPU of a clean one (Run times, Ripple bench), so the ripple row has not been run at any crossing.

## Results

The figures below come from `make crossings CROSSINGS_OUT=/work/runs/cross/run2` at commit c76962c, so each one is in the run folder /work/runs/cross/run2/CROSSING_BENCH (for example /work/runs/cross/run2/ff_hot_1v62_chan). They are from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE levels above them), because the core has no layout yet. The table is copied from each run's spec/values.csv.

| Crossing | step (mV) | vint_margin (mV) | residual (mV) | drift (mV) | noise (uV rms) | pm_inv (deg) | pm_noninv (deg) | pm_buf (deg) | pm_vcm (deg) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 180 to 480 | at least 50 | at most 4 | at most 200 | at most 200 | at least 60 | at least 60 | at least 60 | at least 60 | |
| Bench | chan | chan | zero | zero | noise | stab | stab | stab | stab | |
| ss_cold_1v98 | 356.4 | 85.6 | 0.043 | 5.4 | 61.7 | 104.9 | 83.1 | 84.6 | 92.3 | all met |
| ff_hot_1v62 | 247.0 | 105.6 | 0.018 | 34.6 | 90.4 | 97.5 | 76.4 | 77.0 | 92.0 | all met |
| ss_cold_1v62_rc_low | 408.2 | 81.5 | 0.101 | 7.3 | 63.7 | 101.0 | 77.5 | 79.5 | 99.0 | all met |
| ss_cold_1v98_rc_low | 412.7 | 84.8 | 0.095 | 6.5 | 63.0 | 101.8 | 77.8 | 79.2 | 92.0 | all met |
| ss_hot_1v62_rc_low | 238.6 | 98.8 | 0.243 | 6.0 | 86.4 | 97.7 | 75.7 | 76.6 | 93.8 | all met |
| ss_hot_1v98_rc_low | 240.0 | 101.7 | 0.260 | 25.0 | 85.7 | 98.1 | 75.7 | 76.0 | 91.4 | all met |
| ff_cold_1v62_rc_high | 369.3 | 90.5 | 0.106 | 10.0 | 65.1 | 103.7 | 82.7 | 84.8 | 93.2 | all met |
| ff_cold_1v98_rc_high | 372.3 | 93.7 | 0.087 | 28.7 | 64.6 | 104.2 | 83.0 | 85.1 | 91.2 | all met |
| ff_hot_1v62_rc_high | 212.8 | 106.1 | 0.148 | 22.3 | 88.6 | 100.3 | 81.3 | 82.0 | 92.2 | all met |
| ff_hot_1v98_rc_high | 214.0 | 108.9 | 0.110 | 43.0 | 87.7 | 100.6 | 81.3 | 81.8 | 91.1 | all met |

Every one of the 90 rows is met. No crossing misses a limit, and no run failed or was voided. The closest approaches are these:
- the step is 212.8 mV at ff_hot_1v62_rc_high, 33 mV above its floor, and 412.7 mV at ss_cold_1v98_rc_low, 67 mV below its ceiling;
- the least margin on the integrating node is 81.5 mV, at ss_cold_1v62_rc_low;
- the least phase margin is 75.7 deg, on the non-inverting splitter stage at both ss_hot crossings.

The passives move the step by about 15% against the transistors. With slow transistors at -20 C and 1.98 V, low passives raise the step from 356.4 to 412.7 mV, and with fast transistors at 85 C and 1.62 V, high passives lower it from 247.0 to 212.8 mV. The supply moves it by less than 1.5% at every pair of crossings that differ only in VDD.

The step, residual and drift rows are written in the specification for the extracted core, so these figures must be run again once the core is drawn. The chan and zero benches ran at the tolerances that benches/accuracy.inc sets at c76962c (reltol 1e-5, vntol 1e-9), and they must be run again if those change, because the floating gates' charge depends on them.

## Notes

- The stab bench's operating point puts the splitter outputs far from vsplit with slow transistors when cold, by -180 to -202 mV on the inverting stage and +133 to +155 mV on the non-inverting one, at all three ss_cold crossings. The locked ss_cold corner shows the same (-180.5 and +132.5 mV in `signoff sim signoff/kenit.toml stab --corner ss_cold --samples 0 --out /work/runs/cross/locked_stab_ss_cold`), the ss_hot crossings show 19 mV, and every ff crossing is under 1 mV. No row judges this offset, and the loops were measured at that operating point. The bench holds init released, so each stage's DC level is probably set by the leakage of the off pseudo-resistor against that of the init switches, whereas in the channel init_split holds the level at rest and through the first reset. This was not checked further.
- Every chan and zero run falls back to a transient operating point after gmin and source stepping fail, as the runs at the locked corners do.
- Mismatch, the ripple row and the extracted core were not run at any crossing.
- One chan run took 107 to 129 s of CPU and one zero run 95 to 111 s, with three of these runs and other workers' ngspice runs sharing the 8 cores. The whole target took about 12 minutes.
