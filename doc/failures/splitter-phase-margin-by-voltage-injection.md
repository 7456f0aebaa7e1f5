# The non-inverting splitter stage had less than 60 deg of phase margin

## What was seen
The stab bench broke each loop between the OTA output (amp) and the node that it drives, injected a voltage there and read the loop gain as -v(amp)/v(out). That gave 76.3 to 82.7 deg for the non-inverting splitter stage over the five corners (CI run of commit 60f7e9a). Middlebrook's double injection at the same break, a voltage run and a 1 A current run into amp combined as T = (Tv·Ti - 1)/(Tv + Ti + 2), gives the true loop gain. With it the same deck gave the figures below (`signoff sim signoff/kenit.toml stab --corner C` at commit efdc3b6, OTA schematics with the extracted core as their load).

| Corner | pm_noninv (deg) | pm_inv (deg) | pm_buf (deg) | pm_vcm (deg) |
|---|---|---|---|---|
| tt | 59.78 | 83.71 | 67.54 | 91.71 |
| ss_cold | 63.09 | 86.89 | 72.56 | 98.41 |
| ff_hot | 57.79 | 81.58 | 61.55 | 90.54 |
| ff_cold | 56.83 | 82.55 | 66.37 | 92.44 |
| ss_hot | 63.58 | 85.13 | 67.76 | 93.52 |

## Cause
Voltage injection alone gives the loop gain only where the impedance looking back into the amplifier is far below the impedance of the node that it drives. Near the 60 to 90 MHz crossover the OTA's output impedance is comparable with its load (its own inverting input, the core's coupling capacitors and the pair gates), so the bench overstated the margin by about 20 deg. The follower has twice the feedback factor of the inverting stage and crosses over highest, and its OTA's zero resistor (about 500 ohm, against 1/gm6 of 253 ohm at tt) had been sized against the overstated figure. It put the left-half-plane zero above 1 GHz, where it gave almost no lead.

## Fix
- The stab bench computes every loop by double injection (benches/loop_gain.inc). tests/test_loop_gain.py checks the combination on a behavioural loop of known gain to 1e-6, and checks that a missing current source fails the run.
- The OTA's zero resistor R1 (res_high_po_1p41) is 6 um long instead of 1 um, 1.66 kohm at tt, which puts the zero near 200 MHz. Both splitter stages share the OTA.

A sweep of R1's length, run on copies of the stab deck of commit efdc3b6 with R1 alone changed (the copies are not kept), gave the worst pm_noninv of 56.8 deg at 1 um, 66.8 deg at 6 um and 71.8 deg at 10 um, and 54.0 deg at 13 um, where the flattened loop gain at ss_cold crosses 0 dB near 170 MHz. We chose 6 um, short of that edge. `signoff sim signoff/kenit.toml stab --corner C` at commit 3fa50dd gives:

| Corner | pm_noninv (deg) | pm_inv (deg) | Crossover of the non-inverting stage (MHz) |
|---|---|---|---|
| tt | 71.47 | 91.20 | 83.9 |
| ss_cold | 77.25 | 96.60 | 90.1 |
| ff_hot | 67.26 | 87.31 | 81.4 |
| ff_cold | 66.76 | 88.98 | 96.7 |
| ss_hot | 77.07 | 93.45 | 71.5 |

At the ten crossing corners (`signoff sim crossings/kenit_crossings.toml stab --corner CROSSING --samples 0` at commit 3fa50dd) the least margin of the non-inverting stage is 65.9 deg (ss_cold_1v98_rc_low) and of the follower 61.2 deg (ss_hot_1v98_rc_low). The follower and the vcm_rst buffer have their own OTAs and did not change.

The open cases of signoff/pending that the splitter could move were run at commit 7837491 (the OTA before the change) and at commit 3fa50dd. vcm_rst_diff at ff_hot went from 123.14 to 123.15 uV (`signoff sim signoff/kenit.toml zero --corner ff_hot --samples 0`). The node margin at the end of a full-scale 60 us signal window at ff_cold went from 89.69 to 89.70 mV, with the rise from 393.87 to 393.39 mV (`signoff sim records/kenit_records.toml window_headroom --corner ff_cold --samples 0`). The power-down current at tt stayed at 4.346 nA (`signoff sim signoff/kenit.toml pd --corner tt`).
