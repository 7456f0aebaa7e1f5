# The splitter's pseudo-resistors gave a 124 Hz corner at ff_hot

## What was seen
The pseudo_r bench (`signoff sim signoff/kenit.toml pseudo_r --corner ff_hot --samples 0`, splitter schematic with the extracted core), run on the splitter of commit a7a9b34, put the pseudo-resistor across the inverting stage's Cf at 0.72 Gohm and 124 Hz, and the one from the non-inverting stage's input to vsplit at 122 Hz, against the 10 Hz that the architecture sets for every held node. A frozen offset on those nodes relaxes by about 2.4% between the two windows at that corner. At tt the same paths gave 0.33 Hz and at ss_hot 1.0 Hz, so only the hot fast corner missed.

## Cause
Each path was one pair of diode-connected lvt PMOS (L = 8 um, W = 0.42 um) held off at VGS = 0, with their well at the midpoint. The pair's resistance is set by the lvt device's subthreshold current at zero gate drive, which the fast process and 85 C raise together, so at ff_hot it was 330 times lower than at tt.

## Fix
Each path is now one pair of the same devices (L = 8 um, W = 0.42 um) with their well at VDD, as the core's pair gates have had from the start (pr_pair in spice/splitter.sp). The well's body effect raises |Vth| by a few hundred mV, and at ff_hot the pseudo_r bench then gives 91 Tohm across Cf and 26 Tohm at the non-inverting input, corners of 0.001 and 0.003 Hz. The worst path of the channel is now the core's pair gates, at 0.127 Hz at ff_hot. At the other corners every path sits at the floor that leakage and ngspice's gmin of 1 fS set, near 0.0002 Hz, where the figure of the inverting path can come out slightly negative.

A first fix stacked eight pairs of L = 20 um with their wells at their midpoints, which gave 5.7 Hz at ff_hot but added 32 devices and 16 nodes to every channel transient (chan at tt about 14% more CPU in a side-by-side run), so the well at VDD replaced it.

Note that the splitter's held nodes then keep their DC level only through the init switches, which close in RST1 of every measurement and stay closed between measurements, so a node can move by leakage only within one measurement (an estimate, not a run: 10 fA into 2 pF for 68 us is 0.3 uV). `signoff sim signoff/kenit.toml pseudo_r --samples 0` gives, at the splitter of this note:

| Corner | pr_corner_hz | Worst path |
|---|---|---|
| tt | 0.00024 | non-inverting input |
| ss_cold | 0.00021 | non-inverting input |
| ff_hot | 0.127 | pair gate gn (core) |
| ff_cold | 0.00026 | non-inverting input |
| ss_hot | 0.00079 | pair gate gn (core) |
