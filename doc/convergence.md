# Convergence of the channel benches

The pair and sink gates of the core are held only by capacitors and gates, so ngspice keeps their charge to reltol·|V| + vntol at every time step, and the held step of the channel depends on the simulator's tolerances. We take a transient figure of chan, zero or ripple only at a setting that the sweep below shows to hold the step within 0.1%.

## Sweep

The sweep starts from the setting of benches/accuracy.inc (vntol 1e-9, reltol 1e-5 and a maximum step of 2ns, with gear integration, abstol 1e-14 and gmin 1e-15) and moves one knob at a time over vntol 1e-8 to 1e-11, reltol 1e-4 to 1e-6, tmax 5n to 0.5n. Each row is one chan run on the schematic with 150 mV bursts. The run of the present setting is `signoff sim signoff/kenit.toml chan --corner C --samples 0 -j 1 --out /work/runs/conv/signoff-C`, and every other row reruns a copy of its folder (run.sp, cells.spice and the sequencer link) with `ngspice -b run.sp`, in which only the .options line or .param tmax differs. The copies are in /work/runs/conv/C-KNOBVALUE.

CPU is ngspice's total analysis time of the run. The machine was shared, so the most ngspice runs of other jobs seen on it during each run are given as well, because CPU time grows on a full machine. The change in the last column is the step of the row against the step with the same knob one value tighter.

### tt

| knob | value | step_mv | drift_mv | vint_margin_mv | CPU s | other ngspice runs | change against the next tighter value, % |
|---|---|---|---|---|---|---|---|
| vntol | 1e-8 | 281.342 | 302.3 | 96.56 | 103 | 13 | -5.668 |
| vntol | 1e-9 (present) | 298.246 | 284.8 | 97.08 | 88.9 | 10 | -0.831 |
| vntol | 1e-10 | 300.746 | 282.4 | 97.15 | 114 | 15 | -0.356 |
| vntol | 1e-11 | 301.821 | 281.5 | 97.18 | 117 | 15 | -0.009 |
| vntol | 1e-12 | 301.848 | 281.4 | 97.18 | 88.7 | 4 |  |
| reltol | 1e-4 | 288.674 | 294.8 | 96.79 | 99.4 | 17 | -3.209 |
| reltol | 1e-5 (present) | 298.246 | 284.8 | 97.08 | 88.9 | 10 | -0.170 |
| reltol | 1e-6 | 298.754 | 283.5 | 97.1 | 118 | 17 |  |
| tmax | 5n | 298.358 | 283 | 97.12 | 66 | 11 | +0.038 |
| tmax | 2n (present) | 298.246 | 284.8 | 97.08 | 88.9 | 10 | +0.431 |
| tmax | 1n | 296.967 | 286.3 | 97.04 | 141 | 14 | +0.391 |
| tmax | 0.5n | 295.81 | 287.7 | 96.99 | 229 | 10 |  |

### ff_cold

| knob | value | step_mv | drift_mv | vint_margin_mv | CPU s | other ngspice runs | change against the next tighter value, % |
|---|---|---|---|---|---|---|---|
| vntol | 1e-8 | 405.723 | 442.2 | 88.29 | 113 | 16 | -5.080 |
| vntol | 1e-9 (present) | 427.437 | 420.7 | 89.2 | 93.6 | 10 | -0.658 |
| vntol | 1e-10 | 430.267 | 418.1 | 89.31 | 117 | 17 | -0.364 |
| vntol | 1e-11 | 431.84 | 416.8 | 89.36 | 131 | 17 | -0.010 |
| vntol | 1e-12 | 431.885 | 416.7 | 89.36 | 98 | 4 |  |
| reltol | 1e-4 | 415.777 | 432.1 | 88.73 | 104 | 17 | -2.728 |
| reltol | 1e-5 (present) | 427.437 | 420.7 | 89.2 | 93.6 | 10 | -0.597 |
| reltol | 1e-6 | 430.004 | 418 | 89.31 | 120 | 14 |  |
| tmax | 5n | 427.97 | 418.6 | 89.28 | 77 | 14 | +0.125 |
| tmax | 2n (present) | 427.437 | 420.7 | 89.2 | 93.6 | 10 | +0.446 |
| tmax | 1n | 425.54 | 422.8 | 89.12 | 141 | 14 | +0.376 |
| tmax | 0.5n | 423.946 | 424.7 | 89.04 | 256 | 14 |  |

## Search

The knobs do not act alone, because the charge lost on the held gates at each step depends on both the Newton tolerance and the number of steps. The search therefore starts at the present setting, tightens each knob by one value from it, and moves to the setting with the knob that changed the step most (at the worse corner) tightened by one value. It stops at the first setting where no knob moves the step by 0.1% or more at either corner, or after 8 settings.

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
| vntol 1e-10, reltol 1e-6 | tt | 300.773 | 281.7 | 97.16 | 106 | 4 |
| vntol 1e-10, reltol 1e-6 | ff_cold | 431.164 | 416.9 | 89.35 | 104 | 4 |
| vntol 1e-10, tmax 1n | tt | 300.571 | 282.7 | 97.14 | 130 | 4 |
| vntol 1e-10, tmax 1n | ff_cold | 429.834 | 418.6 | 89.29 | 137 | 4 |
| vntol 1e-11, reltol 1e-6 | tt | 300.881 | 281.6 | 97.16 | 103 | 4 |
| vntol 1e-11, reltol 1e-6 | ff_cold | 431.299 | 416.8 | 89.36 | 110 | 2 |
| vntol 1e-11, tmax 1n | tt | 301.825 | 281.5 | 97.18 | 136 | 4 |
| vntol 1e-11, tmax 1n | ff_cold | 431.826 | 416.8 | 89.36 | 145 | 4 |
| vntol 1e-12, reltol 1e-6 | tt | 300.888 | 281.6 | 97.16 | 96.2 | 2 |
| vntol 1e-12, reltol 1e-6 | ff_cold | 431.315 | 416.8 | 89.36 | 102 | 4 |
| vntol 1e-11, reltol 1e-7 | tt | 300.934 | 281.6 | 97.16 | 137 | 4 |
| vntol 1e-11, reltol 1e-7 | ff_cold | 431.352 | 416.8 | 89.36 | 128 | 4 |
| vntol 1e-11, reltol 1e-6, tmax 1n | tt | 301.016 | 281.8 | 97.16 | 135 | 2 |
| vntol 1e-11, reltol 1e-6, tmax 1n | ff_cold | 431.418 | 417 | 89.35 | 141 | 4 |

## Chosen setting

The chosen setting is vntol 1e-11, reltol 1e-6 and a maximum step of 2ns. It is the first setting of the search whose step moves by less than 0.1% when any one knob is tightened by one value, at tt and at ff_cold. The present setting of benches/accuracy.inc fails on vntol, reltol, tmax, so it must be changed to the chosen one before a transient figure of the channel benches counts.

One chan run at tt at this setting took 103 s of CPU (/work/runs/conv/tt-vntol1e-11-reltol1e-6), with at most 4 ngspice runs of other jobs on the machine.

## ngspice messages

No run of the sweep printed an ngspice error, and none printed 'time reversal'.

This note is generated by `make convergence` (python/convergence.py).
