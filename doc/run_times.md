# Run times

All times are CPU seconds of one single-threaded ngspice run as ngspice reports them ("Total analysis time"), on the 8-core machine the project is built on, measured on 2026-12-23 and 24. A run's CPU time grows when the machine is full, so each row says how many other ngspice runs shared it.

## One chan transient at tt

| Run | Core | Settings | Other runs at the same time | CPU |
|---|---|---|---|---|
| `signoff sim signoff/kenit.toml chan --corner tt`, first cut | schematic | reltol 1e-7, xtrtol 7 | seven | 208 s |
| convergence sweep, chosen setting (doc/convergence.md) | schematic | gear, reltol 1e-6, vntol 1e-11, 2 ns | up to four | 103 to 112 s |
| `signoff sim signoff/kenit.toml chan --corner tt --samples 0` | extracted | the same | none | 145 s |
| the same, with other benches running | extracted | the same | two to four | 151 to 160 s |
| whole `signoff run`, CI run of commit aa5e4c7 | extracted | the same | seven or more | 128.8 s |
| whole `signoff run`, CI run of commit 21c3c64 | extracted | the same | seven or more | 159.0 s |

The 2 CPU minutes set for one chan transient at tt are met on the schematic and missed on the extracted core, whose wiring capacitance adds about 40% to the run. The setting is the one that the convergence sweep needs for the floating gates, and the miss is listed in signoff/pending as chan_cpu.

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

The whole run takes longer than the 30 minutes aimed at. In the run of commit 21c3c64 the model bench runs one chan and the block runs at each corner, and the linearity fault reruns it at every corner. About 100 channel transients (chan 25, zero 45, ripple 25 and the fault's five reruns of zero) at 94 to 880 s each share the 8 cores (chan 115 to 606 s, zero 94 to 477 s, ripple 586 to 880 s in the CI run of commit aa5e4c7), and they are most of it. The miss is listed in signoff/pending as ci_time.
