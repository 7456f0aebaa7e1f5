# Run times

All times are CPU seconds of one single-threaded ngspice run, as ngspice reports them ("Total analysis time") or as `time` gives them, on the 8-core machine the project is built on. They were measured on 2026-12-23.

## One chan transient at tt

| Run | Timeline | Other ngspice runs at the same time | CPU |
|---|---|---|---|
| `signoff sim signoff/kenit.toml chan --corner tt`, reltol 1e-4 | 73.3 us | none | 80 s |
| the same, reltol 1e-7 | 73.3 us | none | 225 s |
| the same, reltol 1e-7 | 78.3 us | five | 298 s |
| whole `signoff run signoff/kenit.toml`, reltol 1e-7 | 78.3 us | seven | 437 s |

The 2 CPU minutes set for one chan transient at tt are not met. At reltol 1e-4 the run takes 80 s, but its figures are wrong, because the floating gates of the pair gain charge at that accuracy (see the design failure note on floating-gate charge in ngspice). The run at 1e-7 is the one that the benches use, and the miss is listed in signoff/pending as chan_cpu. The time grows by half when the machine is full, so CI time is set by the number of runs more than by any one of them.

## Whole CI run

CI_TIME
