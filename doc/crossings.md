# Crossing corners

The locked corners pair slow transistors with high passives and fast transistors with low passives, and put every cold corner at 1.62 V. The specification allows any supply from 1.62 to 1.98 V and any temperature from -20 to 85 C, and the kit's resistors and capacitors vary apart from its transistors. We ran each block's shortest bench at the combinations inside those ranges that the locked corners leave out.

The crossings live in crossings/kenit_crossings.toml. It names the same cells, schematics, core layout and bench decks as signoff/kenit.toml and holds the specification's rows for those benches with their limits unchanged, plus the project's row on the integrating node's margin. It is kept out of signoff/, so CI does not run it, and it does not include the locked limits, because an included corner list cannot be overridden.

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

The figures below come from `make crossings CROSSINGS_JOBS=3` at commit aa5e4c7, so each one is in the run folder CROSSING_BENCH under CROSSINGS_OUT (for example ff_hot_1v62_chan). chan and zero simulate the extracted core with the other blocks as schematics, at the tolerances of benches/accuracy.inc (gear, reltol 1e-6, vntol 1e-11, 2 ns), and noise and stab hold only schematics. The table is taken from each run's spec/values.csv. The four phase-margin columns come from a later run, `signoff sim crossings/kenit_crossings.toml stab --corner CROSSING --samples 0` at commit 3fa50dd, which takes the true loop gain by double injection and holds the OTA's longer zero resistor (design failure note on the splitter's phase margin).

| Crossing | step (mV) | vint_margin (mV) | residual (mV) | drift (mV) | noise (uV rms) | pm_inv (deg) | pm_noninv (deg) | pm_buf (deg) | pm_vcm (deg) | Rows |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 180 to 480 | at least 50 | at most 4 | at most 200 | at most 200 | at least 60 | at least 60 | at least 60 | at least 60 | |
| Bench | chan | chan | zero | zero | noise | stab | stab | stab | stab | |
| ss_cold_1v98 | 359.0 | 83.7 | 0.161 | 4.2 | 61.6 | 97.1 | 77.1 | 71.7 | 91.9 | all met |
| ff_hot_1v62 | 246.1 | 105.2 | 0.367 | 8.1 | 90.4 | 86.2 | 66.1 | 62.7 | 91.6 | all met |
| ss_cold_1v62_rc_low | 399.4 | 79.9 | 0.175 | 10.0 | 63.6 | 88.9 | 66.0 | 67.2 | 98.2 | all met |
| ss_cold_1v98_rc_low | 405.2 | 83.1 | 0.205 | 10.4 | 63.0 | 89.2 | 65.9 | 65.8 | 91.6 | all met |
| ss_hot_1v62_rc_low | 237.3 | 96.8 | 0.154 | 5.4 | 86.4 | 86.8 | 66.3 | 62.3 | 93.3 | all met |
| ss_hot_1v98_rc_low | 239.1 | 99.8 | 0.147 | 18.1 | 85.7 | 87.2 | 66.5 | 61.2 | 91.1 | all met |
| ff_cold_1v62_rc_high | 371.8 | 90.0 | 0.167 | 3.7 | 65.1 | 96.4 | 77.9 | 72.1 | 92.7 | all met |
| ff_cold_1v98_rc_high | 375.2 | 93.3 | 0.177 | 18.3 | 64.6 | 96.8 | 77.8 | 72.1 | 90.9 | all met |
| ff_hot_1v62_rc_high | 216.7 | 105.5 | 0.371 | 1.2 | 88.6 | 92.8 | 76.6 | 68.3 | 91.9 | all met |
| ff_hot_1v98_rc_high | 217.8 | 108.5 | 0.148 | 25.6 | 87.7 | 93.9 | 78.0 | 67.4 | 90.8 | all met |

Every one of the 90 rows is met. No crossing misses a limit, and every one of the 40 runs finished with its figures. The closest approaches are these:
- the step is 216.7 mV at ff_hot_1v62_rc_high, 37 mV above its floor, and 405.2 mV at ss_cold_1v98_rc_low, 75 mV below its ceiling;
- the least margin on the integrating node is 79.9 mV, at ss_cold_1v62_rc_low;
- the least phase margin is 61.2 deg, on the follower at ss_hot_1v98_rc_low, and the non-inverting splitter stage's is 65.9 deg, at ss_cold_1v98_rc_low.

The passives move the step by about 12% against the transistors. With slow transistors at -20 C and 1.98 V, low passives raise the step from 359.0 to 405.2 mV, and with fast transistors at 85 C and 1.62 V, high passives lower it from 246.1 to 216.7 mV. The supply moves it by less than 1.5% at every pair of crossings that differ only in VDD.

An earlier run of the same target at commit c76962c, on the schematic core and at the looser tolerances of that commit (vntol 1e-9, reltol 1e-5), also met every row. Its stab runs showed the splitter outputs 130 to 200 mV from vsplit at the three ss_cold crossings, which led to the DC paths that stab and noise now hold (design failure note on the splitter's DC point); in this run the largest offset is 2.6 mV.

## Notes

- Every chan and zero run falls back to a transient operating point after gmin and source stepping fail, as the runs at the locked corners do.
- Mismatch and the ripple row were not run at any crossing.
- One chan run took 118 to 147 s of CPU and one zero run 94 to 110 s, with three runs at a time and other ngspice runs of ours sharing the 8 cores.
