# Convergence of the channel benches

The pair and sink gates of the core are held only by capacitors and gates, so ngspice keeps their charge to reltol·|V| + vntol at every time step, and the held step of the channel depends on the simulator's tolerances. We take a transient figure of chan, zero or ripple only at a setting that the runs below show to hold the step within 0.1% at tt and at ff_cold. A setting holds when tightening any one of vntol, reltol and the maximum step by one value moves the step by less than 0.1%.

## Result

The chosen setting is vntol 1e-11, reltol 1e-6 and a maximum step of 2 ns. It is the first setting of the search below that holds. The setting that benches/accuracy.inc held when the sweep ran (vntol 1e-9, reltol 1e-5 and a maximum step of 2 ns) fails on vntol, reltol and tmax, so the chosen one must replace it before a transient figure of the channel benches counts.

One chan run at tt at this setting took 112 s of CPU, with at most 3 other ngspice runs on the machine.

## One-knob sweep

The sweep starts from the setting of benches/accuracy.inc, with its other options unchanged, and moves one knob at a time over vntol 1e-8 to 1e-11, reltol 1e-4 to 1e-6 and tmax 5n to 0.5n. Rows beyond those values were run by the search. Each row is one chan run on the schematic with 150 mV bursts. The run of the present setting is `signoff sim signoff/kenit.toml chan --corner C --samples 0 -j 1`, and every other run reruns a copy of its folder (run.sp, cells.spice and the sequencer link) with `ngspice -b run.sp`, in which only the .options line or .param tmax differs. The copies are named by the corner and the changed knobs.

CPU is ngspice's total analysis time of the run. The machine was shared, and CPU time grows on a full machine, so the most other ngspice runs seen on it during each run are given (this sweep's own included). The drift of chan is that of the signal window, which holds the step itself. The last column is the change of the step against the step with the same knob one value tighter.

### tt

| knob | value | step_mv | drift_mv | vint_margin_mv | CPU s | other ngspice runs | change against the next tighter value, % |
|---|---|---|---|---|---|---|---|
| vntol | 1e-8 | 281.342 | 302.3 | 96.56 | 98.3 | 3 | -5.668 |
| vntol | 1e-9 (present) | 298.246 | 284.8 | 97.08 | 93 | 2 | -0.831 |
| vntol | 1e-10 | 300.746 | 282.4 | 97.15 | 94.3 | 3 | -0.356 |
| vntol | 1e-11 | 301.821 | 281.5 | 97.18 | 93.2 | 3 | -0.009 |
| vntol | 1e-12 | 301.848 | 281.4 | 97.18 | 89.4 | 3 |  |
| reltol | 1e-4 | 288.674 | 294.8 | 96.79 | 86.9 | 2 | -3.209 |
| reltol | 1e-5 (present) | 298.246 | 284.8 | 97.08 | 93 | 2 | -0.170 |
| reltol | 1e-6 | 298.754 | 283.5 | 97.1 | 102 | 4 |  |
| tmax | 5n | 298.358 | 283 | 97.12 | 79.1 | 4 | +0.038 |
| tmax | 2n (present) | 298.246 | 284.8 | 97.08 | 93 | 2 | +0.431 |
| tmax | 1n | 296.967 | 286.3 | 97.04 | 148 | 4 | +0.391 |
| tmax | 0.5n | 295.81 | 287.7 | 96.99 | 253 | 4 |  |

### ff_cold

| knob | value | step_mv | drift_mv | vint_margin_mv | CPU s | other ngspice runs | change against the next tighter value, % |
|---|---|---|---|---|---|---|---|
| vntol | 1e-8 | 405.723 | 442.2 | 88.29 | 81.8 | 2 | -5.080 |
| vntol | 1e-9 (present) | 427.437 | 420.7 | 89.2 | 97.2 | 2 | -0.658 |
| vntol | 1e-10 | 430.267 | 418.1 | 89.31 | 90.1 | 2 | -0.364 |
| vntol | 1e-11 | 431.84 | 416.8 | 89.36 | 88.9 | 4 | -0.010 |
| vntol | 1e-12 | 431.885 | 416.7 | 89.36 | 106 | 3 |  |
| reltol | 1e-4 | 415.777 | 432.1 | 88.73 | 77.5 | 4 | -2.728 |
| reltol | 1e-5 (present) | 427.437 | 420.7 | 89.2 | 97.2 | 2 | -0.597 |
| reltol | 1e-6 | 430.004 | 418 | 89.31 | 123 | 4 |  |
| tmax | 5n | 427.97 | 418.6 | 89.28 | 75 | 2 | +0.125 |
| tmax | 2n (present) | 427.437 | 420.7 | 89.2 | 97.2 | 2 | +0.446 |
| tmax | 1n | 425.54 | 422.8 | 89.12 | 152 | 4 | +0.376 |
| tmax | 0.5n | 423.946 | 424.7 | 89.04 | 248 | 2 |  |

## Search

The knobs do not act alone, because the charge lost on the held gates depends on both the Newton tolerance and the number of time steps. The search therefore starts at the present setting, tightens each knob by one value from it, and moves on to the setting with the knob that moved the step most (at the worse corner) tightened by one value. It stops at the first setting that holds, or after 8 settings.

| candidate | corner | vntol one value tighter, % | reltol one value tighter, % | tmax one value tighter, % |
|---|---|---|---|---|
| present setting | tt | -0.831 | -0.170 | +0.431 |
| present setting | ff_cold | -0.658 | -0.597 | +0.446 |
| vntol 1e-10 | tt | -0.356 | -0.009 | +0.058 |
| vntol 1e-10 | ff_cold | -0.364 | -0.208 | +0.101 |
| vntol 1e-11 | tt | -0.009 | +0.312 | -0.001 |
| vntol 1e-11 | ff_cold | -0.010 | +0.125 | +0.003 |
| vntol 1e-11, reltol 1e-6 | tt | -0.002 | -0.018 | -0.045 |
| vntol 1e-11, reltol 1e-6 | ff_cold | -0.004 | -0.012 | -0.028 |

The search ran these settings beyond the one-knob sweep, in the same way:

| setting | corner | step_mv | drift_mv | vint_margin_mv | CPU s | other ngspice runs |
|---|---|---|---|---|---|---|
| vntol 1e-10, reltol 1e-6 | tt | 300.773 | 281.7 | 97.16 | 97 | 2 |
| vntol 1e-10, reltol 1e-6 | ff_cold | 431.164 | 416.9 | 89.35 | 102 | 3 |
| vntol 1e-10, tmax 1n | tt | 300.571 | 282.7 | 97.14 | 141 | 2 |
| vntol 1e-10, tmax 1n | ff_cold | 429.834 | 418.6 | 89.29 | 128 | 3 |
| vntol 1e-11, reltol 1e-6 | tt | 300.881 | 281.6 | 97.16 | 112 | 3 |
| vntol 1e-11, reltol 1e-6 | ff_cold | 431.299 | 416.8 | 89.36 | 120 | 3 |
| vntol 1e-11, tmax 1n | tt | 301.825 | 281.5 | 97.18 | 152 | 3 |
| vntol 1e-11, tmax 1n | ff_cold | 431.826 | 416.8 | 89.36 | 158 | 3 |
| vntol 1e-12, reltol 1e-6 | tt | 300.888 | 281.6 | 97.16 | 106 | 2 |
| vntol 1e-12, reltol 1e-6 | ff_cold | 431.315 | 416.8 | 89.36 | 107 | 2 |
| vntol 1e-11, reltol 1e-7 | tt | 300.934 | 281.6 | 97.16 | 155 | 2 |
| vntol 1e-11, reltol 1e-7 | ff_cold | 431.352 | 416.8 | 89.36 | 171 | 5 |
| vntol 1e-11, reltol 1e-6, tmax 1n | tt | 301.016 | 281.8 | 97.16 | 186 | 5 |
| vntol 1e-11, reltol 1e-6, tmax 1n | ff_cold | 431.418 | 417 | 89.35 | 178 | 5 |

## ngspice messages

No run printed an ngspice error, and none printed 'time reversal'.

This note is generated by `make convergence` (python/convergence.py).
