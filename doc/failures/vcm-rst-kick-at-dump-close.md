# vcm_rst differed at the two reset releases

## What was seen
On the extracted core, zero and chan printed vcm_rst 40 to 299 uV apart at the RST1 and RST2 releases over the corners (124 uV at tt, 299 uV at ff_hot), against the 50 uV of the residual budget. The residual row still held, at 0.25 mV at most.

## Cause
In RST1 the null path opens 0.1 us before the dump path closes, and in that gap isink and iout run towards the rails. When the dump path closes, 0.1 us before the RST1 release, both come back by almost 1 V. isink ran beside a vcm_rst track for about 195 um in the channel under the pmos row, with 22.3 fF between them, so vcm_rst was kicked by about 0.58 mV and had not recovered at the release. Before the RST2 release the dump path has been closed for 4 us and nothing moves.

## Fix
Each vcm_rst track runs between two vss tracks on the far side of its channel from the row, so no other net's stub crosses it. The extracted isink to vcm_rst capacitance fell to 0.13 fF. `signoff sim signoff/kenit.toml zero --samples 0` at commit 6268c67 then gave the figures below (vcm_rst_diff_uv in uV, before from the CI run of commit 21c3c64):

| Corner | Before | After |
|---|---|---|
| tt | 124 | -4.6 |
| ss_cold | 44 | -28.9 |
| ff_hot | 299 | 128.7 |
| ff_cold | 101 | -3.7 |
| ss_hot | 96 | -0.9 |

## What is left
ff_hot is still over 50 uV. A copy of that zero deck that saved vcm_rst, vint, vout, isink, iout and the control lines showed that vcm_rst settles to the same level before both releases (within 1 uV). The difference is a kick that starts at the dump close. vout, which is also the dump node, dips by 26 mV, vint rises by about 0.6 mV within 4 ns and vcm_rst, joined to vint by the reset switch, by 0.43 mV. At the instant of each release (rst_int at VDD/2) vcm_rst stands 270 uV above its settled level in RST1 and 142 uV above it in RST2, where all of it comes from the reset switch's own edge in the last 20 ns, so about 130 uV of the kick is left. A second copy, with every extracted wiring capacitance from vint or vcm_rst to any net other than vss, vdd and each other removed, still gave 118 uV. The kick therefore passes through the devices around vint (most likely the follower's input pair, whose output is the dump node) and not through the layout's wiring. The layout cannot remove it. Closing the dump path earlier in RST1, so that the kick has decayed before the release, is a change to the sequencer and has not been made.

## Closing the dump path earlier
A copy of the ff_hot zero run of commit 6268c67 with the sequencer rebuilt for a null from 1.2 to 1.7 us and the dump close at 1.8 us, so the kick has 0.2 us to decay before the release, gave 32.7 uV between the releases. The residual at ff_hot grew from 0.157 to 0.422 mV, and the drift from 37.1 to 38.1 mV, because the shorter null leaves more of the idle-current error on the sink gates, and the two windows then drift apart by more than the vcm_rst difference took away. The 50 uV line of the plan exists to keep the residual small, and the residual is better without the change, so the sequencer keeps the null from 1.2 to 1.8 us and the dump close at 1.9 us. The vcm_rst_diff row stays open at ff_hot.
