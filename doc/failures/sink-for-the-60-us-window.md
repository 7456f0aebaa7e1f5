# The sink does not hold the 60 us window

## What was seen
The window records judged WIN 11 (60 us) on the extracted core with three sigma of the sink gates' sampled drift at 193.3 mV at ff_cold, which failed both sums of that record: the drift row (sampled plus worst simulated drift within the specification's 200 mV) and the node margin (at least 50 mV with the sampled drift taken off). The same record gave 0.4 mV at ff_hot, with the reset_noise deck holding the sink gates at 0.349 V. The plan asks for a sink with a lower gm or more gate capacitance, and for code 11 to give the longest window that holds if three attempts fail.

We first reran the present sink on the schematic and found that the reset_noise deck put the channel in the wrong DC state at every corner. With that corrected, three sink designs were tried. None holds 60 us, and none holds the node margin at 45 us with the null as fast as the plan asks.

## Runs
Every figure here comes from the core's schematic (`--schematic`, `--samples 0`), the other blocks also as schematics:

- `signoff sim records/kenit_records.toml BENCH --corner CORNER --samples 0 --schematic`, for window_zero and window_headroom (60 us), window_zero_45 and window_headroom_45 (45 us), reset_noise and sink_null.
- `signoff sim signoff/kenit.toml BENCH --corner CORNER --samples 0 --schematic`, for zero and headroom (30 us) and chan.

window_zero_45 and window_headroom_45 run the window benches through python/window_run.py with a sequencer build whose WIN 11 gives 45 us (tb/sequencer_cosim_45us.sv), so that the RTL is unchanged. sink_null (benches/sink_null.sp) runs the zero-input channel to the end of RST1 and fits one pole to three samples of the sink gate near the end of the null. It prints the error that the null leaves, against the level the gate heads for, as a part of the error at the null's start.

The runs were made on the branch's commits below. The baseline's core is that of commit 378847e, which 321cf78 leaves unchanged.

| Design | Commit |
|---|---|
| Baseline (present sink) | 321cf78 |
| Attempt 1 | 27f5702 |
| Attempt 2 | e679b64 |
| Attempt 3 | cc2f270 |

## The reset_noise deck's DC state
In the null state the deck's operating point put both pair gates at 1.080 V at ff_cold instead of VB (0.744 V). Each pair device carried 13.9 uA instead of 2.0 uA, the mirror passed 27.2 uA, and the null set the sink gates at 1.073 V with 93.4 uS for the two sink devices. The pair gates have only their pseudo-resistors to VB once init_bias is open, and at DC the lvt devices' junction leakage into their n-well outweighs them. In the channel the gates keep VB through the microseconds that matter. At ff_hot the same state went the other way, which gave the 0.349 V and 0.28 uS of the window record.

The deck now gives the pair gates the same noiseless 10 Gohm path to VB (ibp_rep) as the sink gates already had. The null state then matches the transient at the end of the null (sink_null):

| Corner | Sink gate, reset_noise (V) | Sink gate, sink_null (V) | gm of the two sink devices, reset_noise (uS) | gm, sink_null (uS) | Frozen error (uV rms) | Sampled drift at 30 us (mV rms) |
|---|---|---|---|---|---|---|
| ff_cold, before | 1.073 | | 93.44 | | 89.4 | 32.22 |
| ff_cold | 0.744 | 0.744 | 40.56 | 40.6 | 78.9 | 12.28 |
| ff_hot | 0.715 | 0.717 | 31.98 | 32.1 | 98.3 | 12.02 |
| ss_cold | 0.776 | | 39.91 | | 70.8 | 8.48 |

The ff_hot figure of the window record (0.4 mV) cannot be trusted, and neither can its ff_cold figure (193.3 mV). With the corrected deck the ff_hot sampled drift can be trusted, because its DC state agrees with the transient within 2 mV and 0.2 uS. The "Sampled noise" record came from the same deck and has been regenerated with the correction (`make sampled_noise`), which brings its sink-gate drift of either window at 30 us from 21.42 to 10.14 mV rms at tt and from 32.22 to 12.28 mV rms at ff_cold.

The sink gates' frozen error at ff_cold is now shared by the two sink devices (31.9 uV each), the mirror's output device (30.5 uV), the two pair devices (27.1 uV each) and the mirror's input device (25.7 uV).

## The present sink
The sums are judged as in the window record, with the worst simulated drift of the ff_cold and ff_hot runs at the same window length. The top margin is the headroom bench's node margin at full scale (the HOLD1 sample, where the mirror limits it). The floor margin is the sink cascode's margin in the zero-input run at the same sample. The sampled drift is taken off both.

| Window (us) | Corner | Residual (mV) | Drift (mV) | 3 sigma sampled drift (mV) | Sampled plus worst drift (mV) | Top margin (mV) | Top margin less sampled drift (mV) | Floor margin (mV) | Floor margin less sampled drift (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 60 | ff_cold | 1.565 | 30.9 | 73.7 | 208.7 | 89.1 | 15.4 | 199.7 | 126.1 |
| 60 | ff_hot | 1.482 | 135.1 | 72.1 | 207.2 |  |  | 324.3 | 252.2 |
| 60 | ss_cold | 0.047 | 14.7 | 50.9 | 185.9 | 82.1 | 31.3 | 172.1 | 121.2 |
| 45 | ff_cold | 0.854 | 23.8 | 55.2 | 158.1 | 88.5 | 33.2 | 206.5 | 151.2 |
| 45 | ff_hot | 0.664 | 102.9 | 54.1 | 157.0 |  |  | 356.3 | 302.2 |
| 30 | ff_cold | 0.313 | 16.2 | 36.8 | 106.4 | 87.8 | 51.0 | 213.6 | 176.8 |
| 30 | ff_hot | 0.063 | 69.5 | 36.1 | 105.6 |  |  | 389.3 | 353.2 |
| 30 | ss_hot | 0.155 | 6.5 |  |  |  |  | 209.7 |  |

At 60 us both sums fail. The drift row misses by 8.7 mV, because the schematic's simulated drift at ff_hot is 135.1 mV (the window record's extracted run gave 68.3 mV). The node margin misses by 34.6 mV at ff_cold. At 45 us the drift row holds (158.1 mV) but the node margin at ff_cold is 33.2 mV. At 30 us the top margin at ff_cold is 87.8 mV, and 51.0 mV with the sampled drift taken off, so the present sink holds WIN 00 on the schematic by 1.0 mV.

The simulated drift is the null's held error. In the 30 us zero runs the dump path carries 4.0 nA (ff_cold), 17.5 nA (ff_hot) and 2.1 nA (ss_hot) over HOLD1, which account for their drifts of 16.2, 69.5 and 6.5 mV. Both windows hold the same error, so the residual stays under 1.6 mV.

## Attempts
Each attempt changes the sink devices in xschem/rep.sch and, from attempt 1 on, gives the sink its own diode (XM25, at the sink's size) fed from a copy of the ibn_pcas diode (XM26), which the init switches take as the sink gates' level instead of VB. The cascode bias was left as it is. The sink devices' own saturation margin (VDS less VDSAT at the end of the null) stays at 115 mV or more in attempts 1 and 2, but falls to 37 mV at ff_hot in attempt 3, which would need the cascode gate raised for it, and the floor with it.

| | Baseline | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Sink W, L (um) | 4.6, 13.1 | 2.3, 13.1 | 3.3, 13.1 | 1.5, 13.1 |
| Cc of each sink gate half (um) | 21.6 | 21.6 | 24.6 | 21.6 |
| Init level | VB | own diode, 2 uA | own diode, 2 uA | own diode, 1.83 uA |
| VOD at ss_hot, ss_cold (mV) | 269, 185 | 386, 278 | 320, 226 | 487, 359 |
| gm of the two sink devices, ff_cold (uS) | 40.6 | 27.9 | 34.0 | 22.0 |
| gm, ss_hot (uS) | 31.5 | 20.9 | 26.1 | 15.7 |
| Null pole at ss_hot (ns) | 153 | 216 | 224 | 293 |
| Null error at its start, ss_hot (mV) | -16.37 | 4.94 | 2.92 | -12.26 |
| Null error left, ss_hot (mV, %) | 0.049, 0.30 | 1.420, 28.7 | 1.185, 40.7 | 0.430, 3.51 |
| Null error left, ss_cold (mV, %) | -0.034, 0.25 | 0.367, 6.05 | 0.328, 8.33 | 0.071, 1.37 |
| Null error left, ff_hot (mV, %) | 0.021, 0.11 | 0.853, 8.69 | 0.747, 11.4 | 0.953, 23.8 |
| Sink devices' own margin, ss_hot, ff_hot (mV) | 246, 205 | 152, 115 | 206, 166 | 69, 37 |
| Sink gain to the splitter common mode against the pair's (gm times kc), ff_cold | 1.00 | 0.75 | 0.91 | 0.61 |

The window figures of each design, with the sums judged as for the baseline (the sum is the larger of ff_cold and ff_hot):

| | Baseline | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Zero at 60 us, ff_cold: residual, drift (mV) | 1.565, 30.9 | 1.571, 50.1 | 1.565, 65.5 | 1.570, 48.4 |
| Zero at 60 us, ff_hot: residual, drift (mV) | 1.482, 135.1 | 0.376, 235.0 | 0.341, 243.0 | 0.282, 178.4 |
| Three sigma of sampled drift at 60 us, ff_cold, ff_hot (mV) | 73.7, 72.1 | 58.8, 55.8 | 59.2, 57.1 | 51.7, 47.8 |
| Sampled plus worst drift at 60 us (mV) | 208.7 | 293.8 | 302.2 | 230.1 |
| Top margin at 60 us, ff_cold, and less sampled drift (mV) | 89.1, 15.4 | 89.6, 30.8 | 89.9, 30.7 | 89.5, 37.8 |
| Floor margin at 60 us, ff_cold, and less sampled drift (mV) | 199.7, 126.1 | 181.5, 122.7 | 166.9, 107.7 | 183.2, 131.5 |
| Top margin at 60 us, ss_cold, and less sampled drift (mV) | 82.1, 31.3 | not run | not run | 82.1, 46.5 |
| Floor margin at 60 us, ss_cold, and less sampled drift (mV) | 172.1, 121.2 | not run | not run | 175.4, 139.8 |
| Zero at 30 us, ss_hot: residual, drift (mV) | 0.155, 6.5 | 0.048, 79.4 | 0.009, 86.9 | 0.016, 8.2 |
| Zero at 30 us, ff_cold: residual, drift (mV) | 0.313, 16.2 | 0.325, 26.3 | 0.317, 34.3 | 0.331, 25.4 |

Every residual stays under the specification's 4 mV and every simulated drift at 30 us under its 200 mV. Attempt 3, which came closest, was also run at 45 us:

| | Baseline | Attempt 3 |
|---|---|---|
| Zero at 45 us, ff_cold: residual, drift (mV) | 0.854, 23.8 | 0.867, 37.2 |
| Zero at 45 us, ff_hot: residual, drift (mV) | 0.664, 102.9 | 0.351, 136.2 |
| Three sigma of sampled drift at 45 us, ff_cold, ff_hot (mV) | 55.2, 54.1 | 38.8, 35.9 |
| Sampled plus worst drift at 45 us (mV) | 158.1 | 175.0 |
| Top margin at 45 us, ff_cold, and less sampled drift (mV) | 88.5, 33.2 | 88.9, 50.1 |
| Floor margin at 45 us, ff_cold, and less sampled drift (mV) | 206.5, 151.2 | 193.7, 155.0 |
| Top margin at 45 us, ss_cold, and less sampled drift (mV) | 82.0, 43.9 | 82.0, 55.3 |

- Attempt 1 halves the W/L. The sampled drift falls to 0.80 of the baseline's while gm falls to 0.69, because the null samples the mirror's and the pair's noise over a band set by its own pole. The null fails. In the 0.1 us between the dump path opening and the null closing, isink and iout run towards the rails, and joining them to the gates steps the gates up by about 17 mV at ss_hot and 8 mV at ss_cold. The baseline's VB sits 13 to 18 mV below the sink's balance and largely cancels that step. The sink's own diode starts the gates near the balance, so the whole step is left to a slower null. The held error rose and the ff_hot drift with it (235.0 mV at 60 us).
- Attempt 2 takes a VOD between the baseline's and attempt 1's and Cc 1.3 times larger. Its sampled drift equals attempt 1's, and its slower null left even more of the step (1.185 mV at ss_hot, 243.0 mV of drift at ff_hot).
- Attempt 3 goes to a third of the W/L and feeds the sink's diode 0.915 of the sink current, so that the gates start below the balance by about the closing step, as VB does for the present sink. The null then leaves 0.43 mV at ss_hot instead of attempt 1's 1.42 mV, but still 3.5% of its starting error. The offset was set from the ss corners, and at ff_cold and ff_hot the gates start only 0.8 and 4.0 mV below the balance, so the null leaves 0.31 and 0.95 mV there and the drift at ff_hot is 178.4 mV at 60 us against the baseline's 135.1 mV. It gives the lowest sampled drift (51.7 mV three sigma at 60 us, ff_cold).

Every attempt also lowers the sink's gain to the splitter common mode below the pair's, because the sink's gates carry the same Cc halves while its gm falls. The sink was matched to the pair so that a common-mode shift of the splitter outputs during the bursts reaches both alike (see "Splitter common-mode drift reached the pair but not the sink"). `chan` at tt (30 us, 150 mV) gives a step of 336.67 mV with attempt 3 against 337.22 mV with the baseline, and the reference window drifts by -43.8 mV against -21.3 mV. The step moved by 0.16%, and the mismatch has not been checked at the other corners or in the 60 us window.

## Why the sink cannot hold it
- The frozen error is the null loop's noise, sampled over a band of about gm/(4 Cg), so the part from the mirror and the pair (about 65 of the 79 uV at ff_cold) falls only as the square root of the null's speed. The 0.6 us null fixes that speed, and the sink's own devices are less than half of the rest.
- The held error is the closing step that the null has not removed, so every attempt to slow the null (lower gm or more Cc) raises the simulated drift, which at ff_hot is already the larger part of the drift row.
- The top margin (89.1 mV at ff_cold) comes from the mirror, which a sink design does not move. With 50 mV required, the sampled drift must stay under 39 mV at ff_cold, a factor of 1.9 below the baseline's at 60 us.

## Longest window
Both drifts grow in proportion to the window (the baseline's ff_hot drift is 69.5, 102.9 and 135.1 mV at 30, 45 and 60 us), and the top margin moves by less than a millivolt from 45 to 60 us. From the 60 us records, the longest window that holds each sum is:

| Design | Drift row (us) | Node margin at ff_cold (us) | Node margin at ss_cold (us) | Null leaves under 1% at ss_hot and ss_cold | Longest window that holds (us) |
|---|---|---|---|---|---|
| Baseline | 57.5 | 31.8 | 37.9 | yes | 31.8 |
| Attempt 1 | 40.8 | 40.4 | not run | no | none |
| Attempt 2 | 39.7 | 40.5 | not run | no | none |
| Attempt 3 | 52.1 | 45.9 | 54.1 | no | none, 45.9 by the two sums alone |

The records at the shorter windows agree with these figures. The baseline keeps 51.0 mV of node margin at 30 us at ff_cold (87.8 mV from `headroom`, less 36.8 mV) and 33.2 mV at 45 us. Attempt 3 keeps 50.1 mV at 45 us, but that is within the error of the .noise estimate, whose switches give 0.87 to 0.89 of kT/C (see "Sampled noise", Models).

With the present sink the node margin at ff_cold sets the longest window at about 31.8 us, so neither 60 nor 45 us holds, and only the 30 us of WIN 00 does. Code 11 should give no window longer than that until the top margin at ff_cold grows or the sampled drift falls, neither of which the sink alone can do.

## What was not done
- No attempt was drawn, and the layout still matches the baseline schematic, to which xschem/rep.sch has returned. Attempt 3's layout would need a third-width sink in the common-centroid array of the pair, the replica and the sink, the new diode and its PMOS source, and the sink_bias net to the four init switches.
- The sums were judged at ff_cold, ff_hot and ss_cold, the corners that have a reset_noise run. Attempts 1 and 2 were not run at ss_cold.
- No mismatch samples were run, and nothing here is from the extracted core.
- "Window length records" still carries the figures of the old deck, and is regenerated by `make window_records` on the extracted core.
