# Run times

All times are CPU seconds of one single-threaded ngspice run as ngspice reports them ("Total analysis time"), on the 8-core machine the project is built on, measured on 2026-12-23 and 24. A run's CPU time grows when the machine is full, so each row says how many other ngspice runs shared it.

## One chan transient at tt

| Run | Settings | Timeline | Other runs at the same time | CPU |
|---|---|---|---|---|
| `signoff sim signoff/kenit.toml chan --corner tt` | reltol 1e-4, trtol 1 | 73.3 us | none | 80 s |
| the same | reltol 1e-7, trtol 1 | 73.3 us | none | 225 s |
| the same | reltol 1e-7, trtol 1 | 78.3 us | five | 298 s |
| whole `signoff run`, first CI run | reltol 1e-7, trtol 1 | 78.3 us | seven or more | 316 to 476 s over the corners |
| `signoff sim signoff/kenit.toml chan --corner tt` | reltol 1e-7, xtrtol 7 | 78.3 us | seven | 208 s |
| whole `signoff run`, last CI run | reltol 1e-7, xtrtol 7 | 78.3 us | seven or more | 216 to 284 s over the corners, 284 s at tt |

The 2 CPU minutes set for one chan transient at tt are not met. At reltol 1e-4 the run takes 80 s, but its figures are wrong, because the floating gates of the pair gain charge at that accuracy (see the design failure note on floating-gate charge in ngspice). The benches use reltol 1e-7 with xtrtol 7, and the miss is listed in signoff/pending as chan_cpu.

## Ripple bench

Each corner runs a clean channel and four rippled ones side by side. The 1 ns edges of the ripple every 151.5 ns make a rippled run the most expensive of all.

| Run | Settings | Other runs at the same time | CPU of the clean run | CPU of a rippled run |
|---|---|---|---|---|
| first CI run, tt | trtol 1 | 24 or more | 1592 s | 2544 to 2608 s |
| `signoff sim signoff/kenit.toml ripple --corner ff_hot` | xtrtol 7 | about eight | 211 s | 336 to 346 s |

## Whole CI run

`.ci/run` in a fresh clone, with an empty HOME and nothing beside the clone:

| Run | Settings | Wall time | Verdict |
|---|---|---|---|
| first, commit 7198654 | trtol 1 | 55 min (spec group 3283 s) | SIGNOFF FAIL, because residual_mv below 0.1 mV looked to signoff like a figure in the wrong unit (fixed with as_printed) |
| commit af2bbbe | xtrtol 7 | 35 min (spec group 2104 s) | SIGNOFF OPEN, exit 0 |
| last, commit 0866670 | xtrtol 7 | 33 min (spec group 1990 s) | SIGNOFF OPEN, exit 0, the same figures |

The whole run takes 33 to 35 minutes against the 30 aimed at; the ripple bench's twenty rippled runs at reltol 1e-7 are most of it.
