# Run times

All times are CPU seconds of one single-threaded ngspice run as ngspice reports them ("Total analysis time"), on the 8-core machine the project is built on, measured on 2026-12-23 to 25. A run's CPU time grows when the machine is full, so each row says how many other ngspice runs shared it.

## One chan transient at tt

| Run | Core | Settings | Other runs at the same time | CPU |
|---|---|---|---|---|
| `signoff sim signoff/kenit.toml chan --corner tt`, first cut | schematic | reltol 1e-7, xtrtol 7 | seven | 208 s |
| convergence sweep, chosen setting (doc/convergence.md) | schematic | gear, reltol 1e-6, vntol 1e-11, 2 ns | up to four | 103 to 112 s |
| `signoff sim signoff/kenit.toml chan --corner tt --samples 0` | extracted | the same | none | 145 s |
| the same, with other benches running | extracted | the same | two to four | 151 to 160 s |
| whole `signoff run`, CI run of commit aa5e4c7 | extracted | the same | seven or more | 128.8 s |
| whole `signoff run`, CI run of commit 21c3c64 | extracted | the same | seven or more | 159.0 s |
| whole `signoff run`, CI run of commit d7bd7f1 | extracted | the same | up to 30 | 578.9 s |
| whole `signoff run`, CI run of commit e5b2d8a | extracted | the same | seven | 399.2 s |

The 2 CPU minutes set for one chan transient at tt are met on the schematic and missed on the extracted core, whose wiring capacitance adds about 40% to the run. The setting is the one that the convergence sweep needs for the floating gates, and the miss is listed in signoff/pending as chan_cpu.

## Profile of one chan run

We profiled one chan run on the extracted core at tt before changing any knob. The run is `signoff sim signoff/kenit.toml chan --corner tt --samples 0` at commit d937fd5 (the circuits and benches of commit 5081a58), rerun from a copy of its run folder with `ngspice -b` and `.options acct` added, which prints ngspice's counts. Each variant below is another copy of the same folder with only the named change, and each ran beside two to seven other ngspice runs, so its CPU time is not compared. The counts do not depend on the load.

| Quantity | Figure |
|---|---|
| accepted time points | 62,188 |
| rejected time points | 1,724 |
| Newton iterations of the transient | 171,121 (2.75 a point) |
| CPU of the run, alone on one core of a full machine | 269.7 s |
| operating point | 22.9 s (8%), reached only by the transient fallback |
| transient | 246.9 s, of which device load 174.4 s (71%), factor 29.3 s, solve 10.3 s and truncation 9.6 s |
| points at the 2 ns maximum step | 29,654 (48%) |
| points with a step under 1 ns | 23,160 (37%) |
| points within 1 ns after a CLK edge | about 12,900 (21%) |

Nearly every point costs the same, because the load of the devices dominates, so the run time is the number of points times the Newton iterations at each. The maximum step sets half of the points, over the whole run and not only in SIG. The clock's edges are breakpoints of its pulse source, and after each one ngspice restarts at first order with a step of a tenth of the time to the next breakpoint, so every edge costs about ten points. The variants show how the rest divides:

| Variant | Points | Iterations | Step or residual |
|---|---|---|---|
| the run as it is | 62,188 | 171,121 | step 298.61 mV |
| sequencer replaced by sources that replay its nine outputs with 1 ns edges, CLK source still running | 62,186 | 160,822 | step 298.613 mV |
| the same with the CLK source held at 0 | 49,822 | 130,947 | step 298.598 mV |
| co-simulated sequencer, CLK with tanh edges of 1 ns (no breakpoints) and START 25 ns before the edge that takes it | 49,828 | 144,185 | not judged, see below |
| zero input, 10 ns maximum step | 32,316 | 86,930 | residual 0.2506 mV, drift 6.810 mV |
| zero input, 10 ns maximum step, tanh-edged CLK | 17,033 | 58,981 | residual −0.0205 mV, drift 1.863 mV |

The co-simulation itself costs 6% of the iterations and no points. The clock's edges cost 20% of the points. A clock with smooth edges would remove them, but the sequencer then sees each crossing only at the next time point, so its control edges move by up to a time step. Around the null that moved the held sink-gate error (the sink minus mirror current over HOLD1 went from +1.6 to −3.4 nA at tt) and the zero-input drift from 6.81 to 1.86 mV, so the smooth clock was not adopted. The START edge of the benches lies on a CLK edge, which the pulse source resolves the same way in every run because both are breakpoints at the same instant; with the smooth clock START was taken one clock later, so that variant moved START 25 ns earlier.

The profile therefore points at the maximum step outside the bursts and at the number of runs, and we changed these:

- The zero-input runs have a setting of their own (benches/accuracy_zero.inc, a 10 ns maximum step), proven by its own sweep (doc/convergence_zero.md). At tt it halves the points and the iterations of a run, and the residual and drift move by 1 uV and 4 uV against the CI run of commit 21c3c64 at 2 ns.
- headroom_mc runs a deck that stops after the HOLD1 sample (benches/headroom.sp, 45 of 79 us) instead of the whole chan.
- The model bench keeps its block runs and the model sweep, and a separate agree bench runs the transistor channel, so the linearity fault reruns only the short bench.
- Command benches (ripple, model and agree) run their ngspice runs one at a time, because signoff counts each of them as one job of its 8.

We meant to start the five ripple commands first, the longest of the run, by listing their bench first in signoff/kenit.toml. signoff starts the benches in the order of the rows that read them, with the locked rows first (chan, model, zero, ripple, noise, agree, stab, then the logic and the project's rows), so the listing did not move them.

The fresh-clone CI run of commit d7bd7f1 ran the ripple, model and agree benches with their runs side by side (five, three and three). With up to 31 ngspice runs on the 8 cores for half an hour, the load average stayed near 28, one chan run at tt took 579 s of CPU (145 s alone) and each ripple run about 1470 s, and after 64 minutes the spec group was still in the ripple and headroom runs. We stopped that run there. Its figures of chan, zero and model at the five corners, read from its logs, equal the later run's. The commands then took one run at a time (commit e5b2d8a).

## Whole CI run

`.ci/run` in a fresh clone, with an empty HOME and nothing beside the clone:

| Run | Core | Wall time | Verdict |
|---|---|---|---|
| commit af2bbbe | schematic | 35 min (spec group 2104 s) | SIGNOFF OPEN, exit 0 |
| commit 0866670 | schematic | 33 min (spec group 1990 s) | SIGNOFF OPEN, exit 0 |
| commit 4c5b113 | extracted | 37.6 min (spec group 2223 s) | SIGNOFF FAIL: the planted circuit fault, then in the core's schematic, gave runs that stopped at the operating point instead of a failing drift |
| commit aa5e4c7 | extracted | 34.0 min (spec group 1882 s) | SIGNOFF PASS for core.toml and SIGNOFF OPEN for kenit.toml, exit 0 |
| commit c9a0067, the same circuits and benches | extracted | 31.4 min (spec group 1746 s) | the same verdicts and figures, exit 0 |
| commit 21c3c64, with the model bench, the sequencer's bench and flow, and three faults | extracted | 48.7 min (spec group 2283 s, faults 620 s) | SIGNOFF PASS for core.toml and kenit.toml, exit 0 |
| commit 86d868d, documents changed only | extracted | 46.0 min (spec group 2154 s, faults 585 s) | the same verdicts, exit 0 |
| commit d7bd7f1, with the agree bench, the zero-input setting, the headroom deck, the new pseudo-resistors and the shielded vcm_rst, command benches running their runs side by side | extracted | stopped after 64 min, in the ripple and headroom runs | none |
| commit e5b2d8a, command benches running one run at a time | extracted | 93.0 min (spec group 4441 s, faults 1098 s) | SIGNOFF PASS for core.toml. SIGNOFF FAIL for kenit.toml, exit 2: the ripple command at tt, its runs now one after the other, passed its 45 minutes in its fifth run. Every other item passed or stood on the pending list, and the faults check passed 3 of 3. The ripple command now has 90 minutes (commit 2976a16). |
| commit ee9a622, the ripple command given 90 minutes, nothing else that CI runs changed in its circuits or settings | extracted | 87.1 min (5224 s), the run on landing | passed, exit 0 |
| commit 60f7e9a, with power-down, the wake bench, the window length and the agree bench's short run | extracted | 119.0 min (spec group 4798 s, faults 2318 s) | SIGNOFF PASS for core.toml. SIGNOFF FAIL for kenit.toml, exit 2: the win_decode fault made the sequencer's reset test stop on a DONE that came later than its wait, so the bench gave no value instead of failing its row. Every spec item passed or stood on the pending list (vcm_rst_diff, wake_step). |
| commit a765425, the precharge, the core's midpoint switches, the one-corner fault rows, the stab bench by double injection and the OTA's longer zero resistor | extracted | 34.6 min (spec group 1847 s, faults 213 s) | SIGNOFF PASS for core.toml and SIGNOFF OPEN for kenit.toml (vcm_rst_diff on the pending list), exit 0. One chan run at tt took 162 s of CPU with eight runs side by side, against 503 s in the unfinished run of commit c570fc3 with nearly the same design, so the machine was far faster that day. |

## Budget of the CI run of commit e5b2d8a

`make run_budget BUDGET_RUN=OUT` (python/run_budget.py) reads ngspice's counts from every log of that run's signoff out folder. A chan-equivalent is the Newton iterations of the chan run at tt (171,081), so the column does not depend on the load. The CPU column is what the runs took with eight of them side by side. Runs that print no transient counts (the .ac and .noise benches, the follower's DC sweep) are counted in CPU only.

| Group | Bench | ngspice runs | runs with counts | chan-equivalents | CPU, s |
|---|---|---|---|---|---|
| spec | ripple | 24 | 24 | 35.4 | 12504 |
| spec | zero | 45 | 45 | 22.8 | 9502 |
| spec | headroom | 20 | 20 | 12.8 | 5069 |
| spec | agree | 10 | 10 | 8.0 | 2361 |
| spec | chan | 5 | 5 | 5.0 | 2025 |
| faults | faults | 15 | 15 | 8.2 | 1852 |
| spec | model | 10 | 10 | 5.6 | 1594 |
| all | | 129 | | 97.7 | 34906 |

The ripple bench's count holds 24 of its 25 runs, because the fifth run at tt was stopped by the time-out. A separate `signoff sim signoff/kenit.toml ripple --corner tt --samples 0` at the same commit gives the tt figure that the tables use.

Of that work the rows themselves fix most: 40 zero-input mismatch samples at 0.5 chan-equivalents each, 20 headroom samples at 0.64 and 25 ripple runs at 1.4 make about 68 chan-equivalents before any other bench. One chan-equivalent took 145 s of CPU alone in this session and 399 s with eight runs side by side in this CI run, while the CI run of commit 21c3c64, on an earlier session's machine, took 159 s with eight. Even at 159 s the whole budget needs about 33 minutes of simulation on 8 cores, before the build, the DRC, LVS and extraction of the core and the flow. The 30 minutes aimed at are therefore out of reach without fewer samples, fewer ripple runs or a looser setting than the convergence sweeps hold, none of which the rows allow. ci_time stays in signoff/pending with the figure of this run.

## Three recorded runs

The three whole runs of this release are the attempts that ci_time is judged by: the command benches' runs side by side (commit d7bd7f1, stopped after 64 min with the load near 28), one after the other (commit e5b2d8a, 93.0 min, stopped by the ripple time-out) and the same with the ripple command's time-out raised (commit ee9a622, 87.1 min, passed). The best is 87.1 min. ci_time stays in signoff/pending with that figure.

We checked whether the run is bound by its work or by the runs getting in each other's way, at commit ee9a622 on 2026-12-25. `signoff sim signoff/kenit.toml zero --corner tt` ran its 21 zero-input runs (core schematic) eight at a time in 153 to 192 s of CPU each, and one of them rerun alone took 120 to 134 s, so eight runs side by side cost each about 1.3 times its CPU alone. signoff gives every ngspice run `set num_threads=1`, including those of the command benches. The run is bound by its work, and the budget above stands.

Two further knobs were measured on that zero run and not taken:

| Knob | Effect on the run alone | Why not taken |
|---|---|---|
| `.options noopiter gminsteps=0 srcsteps=0`, straight to the transient operating point | operating point 9.0 to 4.9 s, the run about 3% shorter; residual 0.2514 to 0.2527 mV, drift 6.8104 to 6.8100 mV | 3% of the run against the 67% cut that 30 minutes needs |
| the clock moved into the logic's own event domain | removes the clock's edges, a fifth of a chan run's points and half of a zero run's | the benches feed every clock through a real source impedance with real edges |

## The second release's benches

The run of commit 60f7e9a added the pd bench (five runs of 20 us), the wake bench (three runs of two measurements, 1.9 chan-equivalents each, 439 s of CPU at tt with three other runs), the agree bench's short-window run at three corners and two faults, and took 119.0 minutes. The faults took 39 minutes of it, because signoff reruns a fault's bench at its corners one after another, and the linearity fault's model bench took about 8 minutes a corner: 2.5 for its zero-input channel, 1.3 for the block runs and 3.7 for the model sweep in Icarus, which then also ran the full-scale step at each window length. Two changes followed that run, and no whole run has been made with them:

- The model bench prints the step at each window length at tt only, the datasheet's corner, so the fault's reruns at the other corners run only the 16 amplitudes.
- The wake row comes first among the project rows, so that signoff starts the three wake runs before the twenty headroom samples, which then fill the end of the run instead.
- The win_decode fault, which the run did not count as caught, now swaps the window lengths of codes 01 and 10, and the sequencer's reset test waits for DONE as long as a 30 us measurement takes, because the window lengths are the self-checking bench's to check. The sequencer bench on a copy patched with it at commit 526b9bf printed failures = 373 and reset_unknowns = 0 and exited 0, and on the unpatched tree failures = 0.

Before this release the whole run also took longer than the 30 minutes aimed at. In the run of commit 21c3c64 the model bench runs one chan and the block runs at each corner, and the linearity fault reruns it at every corner. About 100 channel transients (chan 25, zero 45, ripple 25 and the fault's five reruns of zero) at 94 to 880 s each share the 8 cores (chan 115 to 606 s, zero 94 to 477 s, ripple 586 to 880 s in the CI run of commit aa5e4c7), and they are most of it.

## The faults' reruns

The landing CI run of commit 6244a7a did not finish within its 120 minutes. Its log ends after the spec group's notes, in the faults group, so the spec group finished and the faults were still running when the run was stopped. In the run of commit 60f7e9a the faults took 39 of the 119 minutes, and the file times of its fault folders show why: signoff runs the faults side by side but each fault's bench corners one after another, so the p-cascode fault's five model-bench corners took 38.6 minutes (about 8 minutes a corner) and the null-driver fault's five zero runs 14.9 minutes, while the other three faults ended within 4.2 minutes.

Each of the two long faults is now judged on a row of its own that holds one corner of a row that the specification holds at every corner: linearity_ff_cold (the model bench at ff_cold, where the step and the linearity error are largest) and drift_tt (the zero bench at tt). The rows at every corner still judge the design in the spec group, and the new rows add no run there, because signoff runs each bench once a corner for all the rows that read it. `signoff run signoff/kenit.toml --only faults` in a fresh clone of commit 378847e gives each fault's own check (the run was stopped after the five checks, because with --only it also reruns clean benches that CI takes from the spec group):

| Fault | Row | Figure on the patched copy | Time of its check |
|---|---|---|---|
| null_driver_on_dump | drift_tt | 724.3 mV (at most 200) | 178 s |
| null_in_rst2 | seq_bench | 148 failures (at most 0) | 244 s |
| win_decode | seq_bench | 373 failures (at most 0) | 180 s |
| pcas_leg_width | linearity_ff_cold | 2.715% FS (at most 1.5) | 395 s |
| pd_pulldown_polarity | pd_current | 52.2 to 57.3 uA at the five corners (at most 10) | 119 s |

So the faults group now takes about 7 minutes instead of 39, and the whole run about 85 to 90 minutes by the spec group of the run of commit 60f7e9a.

## The run of commit c570fc3

The fresh-clone `.ci/run` of commit c570fc3 (the core's midpoint switches, the precharge of the filters and the one-corner fault rows) was started at 15:10 on 2026-12-25 and had not finished when this note was written, 60 minutes into its spec group, with the ripple commands still in their first runs. core.toml ended SIGNOFF PASS (LVS 61 devices and 20 ports). Its runs were far slower than those of the run of commit 60f7e9a: one chan run at tt took 503 s of CPU against 298 s, and one zero run at tt 323 s against 143 s, with nearly the same counts (173,968 against 171,017 iterations in chan, 90,037 against 86,906 in zero).

Two causes were separated by copies of the zero run at tt started side by side in the same minute, so that both met the same load:

| Deck | Iterations | CPU | CPU per iteration |
|---|---|---|---|
| the zero run at tt of the CI run of commit 60f7e9a | 86,906 | 270.0 s | 3.11 ms |
| the zero run at tt of the CI run of commit c570fc3 | 90,037 | 352.4 s | 3.91 ms |
| the same later, with a tenth ngspice run on the machine | 90,037 | 406.7 s | 4.52 ms |
| the same with each precharge string as four plain resistors in place of its 80 kit resistor instances | 97,914 | 375.7 s | 3.84 ms |

- The design of commit c570fc3 costs about 26% more a Newton iteration than that of commit 60f7e9a. The precharge strings' 160 instances of the kit's poly resistor are about 15% of it, and the precharge drivers and switches and the core's four midpoint switches the rest.
- The machine itself gave the old deck 3.11 ms an iteration with nine runs on it, against 1.66 ms in the CI run of commit 60f7e9a with eight (143 s for 86,906 iterations). It was therefore about 1.7 times slower that afternoon than the day before, for the same work.

At the speed of the day before, the spec group of commit 60f7e9a (80 minutes) grows by about a quarter with the design of commit c570fc3, and the faults group is now about 7 minutes, so a whole run of that commit is expected near 110 minutes. The strings then went from twenty resistors of each kind in parallel to five (commit e5225bb, the precharge note), which takes three quarters of their 15% away, and the whole run is expected near 100 minutes. No whole run of that commit was made here. The run of commit c570fc3 had finished every bench of its spec group but the headroom samples and pd at 17:17, two hours and seven minutes after it started, and was stopped then, before its verdict, because the session ended.

