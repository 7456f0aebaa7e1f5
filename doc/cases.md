# Review cases

Two cases of the review of the first channel run outside CI, as benches of tests/cases/cases.toml, which adds them to the channel's own configuration. `make cases` runs them, and the figures below come from that run at commit aa5e4c7, with the core extracted from its layout (run folders build/cases/early_start_tt, build/cases/early_start_ss_cold and build/cases/overload_tt).

## Early START

tests/cases/early_start.sp is the zero bench with one more START pulse 2 us after the RST_N release, followed by the normal START at 11 us, after DONE has risen. The sequencer must ignore the early pulse, so that the measurement runs as if it had not come.

| Corner | residual, early START | residual, zero bench of the CI run | DONE rises | SIG starts after its nominal time |
|---|---|---|---|---|
| tt | 0.288 mV | 0.288 mV | 10.41 us | 0.10 ns |
| ss_cold | 0.116 mV | 0.116 mV | 10.41 us | 0.35 ns |

DONE rises once, 10 us after the RST_N release at 0.5 us (rounded up to the clock), and the residual is the zero bench's to the printed digit. In the first channel the same case gave 2.81 mV at ss_cold and 0.89 mV at tt. vcm_rst still differs by 122 uV (tt) and 40 uV (ss_cold) between the two reset releases, above the 50 uV of the plan's residual budget at tt, and the residual stays 14 times under its limit.

## Overload recovery

tests/cases/overload.sp runs one measurement of ten bursts at the amplitude amp, then a second START after DONE with ten bursts of 150 mV. `--at amp=0.15,1` gives the back-to-back case and the overload case.

| First measurement | its step | step of the second measurement |
|---|---|---|
| 150 mV bursts | 298.61 mV | 298.63 mV |
| 1 V bursts | 1243.3 mV (the node saturates) | 298.58 mV |

After the overload the second measurement differs from the back-to-back one by 0.05 mV, 0.017% of the step. The null of the second measurement's RST1 rewrites the sink gates, so nothing of the overload is kept.
