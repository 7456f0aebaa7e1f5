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
Two changes close the row, one for each part.

- The core: each of the pair gates' middle nodes gets a minimum complementary switch to VB (ibp_rep), the same devices as the gates' init switches (nfet_01v8 W 0.42 L 0.15, pfet_01v8_lvt W 0.42 L 0.35), driven by init_bias. init_bias is high in power-down, in the wake and in the first 1.1 us of RST1, so every measurement starts both middle nodes at the gate's own level. The switch goes to VB rather than to the gate, so that its junctions load the middle node and not the held gate. The core's layout draws the four devices in its nfet and pfet rows (DRC and LVS clean in signoff/core.toml).
- vcm: a precharge of vref and vsplit from a copy of the divider for the first microsecond of the wake (the note on the precharge).

Each was first run alone, on the extracted core:

| Figure | tt | ss_cold | ff_hot | ff_cold | ss_hot | Run |
|---|---|---|---|---|---|---|
| wake_step_pct, core switches alone | | | 0.044% (248.27 and 248.38 mV) | | | wake at commit 50b7f72 |
| wake_step_pct, precharge alone | 0.0023% | 0.0033% | 4.52% | | | wake at commit 876448d |
| residual_mv, core switches alone | 0.117 | | 0.251 | 0.089 | 0.157 | zero at commit 50b7f72 |
| drift_mv, core switches alone | 5.89 | | 35.07 | 2.31 | 11.27 | zero at commit 50b7f72 |
| step_mv, core switches alone | 299.88 | | | | | chan at commit 50b7f72 |
| pr_corner_hz, core switches alone | 0.00024 | 0.00021 | 0.247 | 0.00026 | 0.101 | pseudo_r at commit 50b7f72 |

The off switch leaks across one half of each pair, so the pseudo-resistor corner rises at the hot corners and stays far under the 10 Hz limit. These are `signoff sim signoff/kenit.toml BENCH --corner C` runs, with `--samples 0` for zero and chan.

We first tried the same switch on the splitter's middle nodes (commit 0ff46a5), which set them with init_split. It left the row where it was (4.225% at ff_hot, 0.801% at ss_cold, 0.238% at tt), so the splitter went back to its pseudo-resistors alone. When init_split fell, each of those middle nodes stepped down by its switch's release charge (55 mV at tt, 68 mV at ff_hot) and then moved by at most 1.2 mV through the windows, the same in both measurements.
