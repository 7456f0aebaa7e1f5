# First measurement after power-down off by 4% at ff_hot

## What was seen
The wake bench holds PD high from the operating point, releases it with RST_N at 0.5 us, and takes two 150 mV measurements, the first on the first DONE. At tt the first step is within 0.235% of the second, but at ss_cold it is 0.80% off and at ff_hot 4.2% (268.06 against 257.23 mV), against the 0.5% of the wake row. At ff_hot both steps are off: a normal chan run gives 248.30 mV, and the same deck with PD held low gives 248.29 and 248.27 mV, so two measurements in a row agree within 0.007% when no power-down comes before them. These are `signoff sim signoff/kenit.toml wake --corner C` runs at commit ae657f8 with document changes only, and copies of the ff_hot run with PD held low and with measures added, on the extracted core.

## Cause
The middle node of a pseudo-resistor (two diode-connected lvt PMOS back to back, their well at VDD) has no DC path but leakage. In power-down it falls with the nodes around it, and after the release only junction leakage brings it back, far more slowly than a measurement lasts. Its level sets how much the pair conducts, so a node that is still recovering gives each window a different leakage into the node that the pair holds.

The inverting stage's middle node in the splitter was found first. It rests at 0.940 V at ff_hot and sits at 0.653 V from 10.9 us to 45 us after the release. Setting it with init_split (see Fix) left the row where it was, so the splitter's middle nodes are not the larger part at ff_hot.

The larger part is the pair gates' pseudo-resistors in the drawn core, whose middle nodes (gp_pr and gn_pr) have the same construction. In power-down they fall to about 0.42 V, and they are still rising through both measurements, while the pair gates sit at 0.716 V after RST1. The further a middle node lies below its gate, the more the device whose source is the gate conducts, so the gates droop faster between the signal and the reference window of the first measurement than of the second. Both steps then lie above the 248.3 mV of a run with no power-down, the first by more.

| Node, ff_hot | START 1 | START 2 | Reference sample, second measurement |
|---|---|---|---|
| gp_pr | 0.499 V | 0.552 V | 0.593 V |
| gn_pr | 0.494 V | 0.542 V | 0.590 V |
| gp, gn | 0.716 V | 0.716 V | 0.716 V |

| Gate droop from the signal to the reference sample, ff_hot | First measurement | Second measurement |
|---|---|---|
| gp | -0.161 mV | -0.111 mV |
| gn | -0.154 mV | -0.101 mV |

At ff_hot a run with PD low from the operating point starts gp_pr and gn_pr at 0.705 V. At tt the two nodes lose nothing in power-down (gp_pr 0.748 V and gn_pr 0.676 V at both STARTs), and what is left of the error there is the filters' part. These figures come from copies of the wake deck that save the middle nodes, at commit 0ff46a5 on the extracted core, and the 0.705 V from the operating point of such a copy with PD low.

The vref and vsplit filters add a smaller part: 0.19 and 0.21 mV short of their settled levels at the START on the first DONE, which is the whole of the error at ss_cold, where leakage is slow. At tt vsplit is still 0.44 mV low when init_split falls in the first measurement, and the splitter outputs keep that difference through the windows.

## Fix
Each splitter pseudo-resistor has a minimum complementary lvt switch (W 0.5 um, L 0.35 um, as the init switches) from its middle node to the end that the init switch holds, driven by init_split. In the inverting stage it goes to the summing node, and in the non-inverting stage to vsplit, so that its release charge stays off the input node. init_split is high in power-down, in the wake and in the first 1 us of RST1, so every measurement starts both middle nodes from the same level. The row is not met with this change, and it stays in signoff/pending as failing.

When init_split falls, each middle node steps down by its switch's release charge and then moves by at most 1.2 mV through the windows. The step is the same in both measurements within 12 uV.

| Middle node step at the init_split fall | tt | ff_hot |
|---|---|---|
| Inverting stage | -55.1 mV | -67.9 mV |
| Non-inverting stage | -54.9 mV | -67.8 mV |

The figures below come from `signoff sim signoff/kenit.toml BENCH --corner C`, with `--samples 0` for zero and chan, at commit 0ff46a5 on the extracted core. The step figures come from copies of the wake deck with the middle nodes saved, which gave the same wake_step_pct as the bench.

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot |
|---|---|---|---|---|---|
| wake_step_pct | 0.238% | 0.801% | 4.225% | | |
| wake_us | 10.105 | 10.105 | 10.105 | | |
| residual_mv | 0.113 | | 0.169 | 0.090 | |
| drift_mv | 6.72 | | 36.62 | 2.73 | |
| vcm_rst_diff_uv | -12.3 | | 120.1 | -10.2 | |
| step_mv (chan) | 299.48 | | 248.14 | | |
| pr_corner_hz | 0.00024 | 0.00021 | 0.148 | 0.00026 | 0.094 |
| pm_inv_deg, pm_noninv_deg | 101.1, 79.7 | | 97.8, 76.3 | | |
| split_noise_uv | 74.8 | | | | |

The off switch leaks across one half of each splitter pair, so the splitter paths now set the worst pseudo_r corner at ff_hot (0.148 Hz at the non-inverting input, 0.147 Hz across Cf) and at ss_hot (0.094 Hz), where the core's pair gates set it before. Both stay far under the 10 Hz limit.

The same switch on the core's middle nodes, from gp_pr to gp and from gn_pr to gn and driven by init_bias, closes ff_hot in a deck copy. In the core it is a layout change, which is not made yet. We tried it in copies of the wake and zero decks with two such switch pairs added at the top level (minimum lvt devices, W 0.5 um, L 0.35 um), on top of the splitter of commit 0ff46a5 and the extracted core.

| Figure, core switches in the deck | tt | ff_hot | ff_cold |
|---|---|---|---|
| wake_step_pct | | 0.045% (248.38 and 248.49 mV) | |
| residual_mv | 0.116 | 0.216 | 0.088 |
| drift_mv | 6.86 | 36.95 | 2.75 |
| vcm_rst_diff_uv | -12.3 | 119.9 | -10.2 |

The residual at ff_hot rises from 0.169 to 0.216 mV and holds the 4 mV limit. The release leaves gp_pr 1.7 mV and gn_pr 9.9 mV above their gates in both measurements, and the gates then droop by 0.063 and 0.047 mV between the samples of either measurement. At ss_hot, which the row does not hold, the wake bench gives 1.393% with the splitter of commit 0ff46a5 (206.88 and 209.81 mV) and 1.389% with the core switches in the deck, so the core's middle nodes are not the cause there. The filters' part at ss_cold is a separate fix, the low-impedance precharge of the plan's 5 us wake.
