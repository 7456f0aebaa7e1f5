# The splitter's pseudo-resistors gave a 124 Hz corner at ff_hot

## What was seen
The pseudo_r bench (`signoff sim signoff/kenit.toml pseudo_r --corner ff_hot --samples 0`, splitter schematic with the extracted core), run on the splitter of commit a7a9b34, put the pseudo-resistor across the inverting stage's Cf at 0.72 Gohm and 124 Hz, and the one from the non-inverting stage's input to vsplit at 122 Hz, against the 10 Hz that the architecture sets for every held node. A frozen offset on those nodes relaxes by about 2.4% between the two windows at that corner. At tt the same paths gave 0.33 Hz and at ss_hot 1.0 Hz, so only the hot fast corner missed.

## Cause
Each path was one pair of diode-connected lvt PMOS (L = 8 um, W = 0.42 um) held off at VGS = 0, with their well at the midpoint. The pair's resistance is set by the lvt device's subthreshold current at zero gate drive, which the fast process and 85 C raise together, so at ff_hot it was 330 times lower than at tt.

## Fix
Each path is now eight such pairs in series, each device at L = 20 um, the longest that the kit's lvt models cover (pr_pair in spice/splitter.sp). One pair at L = 20 um gave 1.96 Gohm (45 Hz) at ff_hot in a trial run, and at commit d6a36e8 the eight pairs give 15.7 Gohm, 5.7 Hz across Cf and 5.6 Hz at the non-inverting input. The other corners are far lower (0.014 Hz at tt, 0.043 Hz at ss_hot, 0.0057 Hz at ff_cold and under 0.001 Hz at ss_cold, where leakage of the init switches and ngspice's gmin set the figure). The worst corner moves by 0.2% when the DC level across a path goes from 0 to 30 mV. Stacking rather than one longer device also divides the 4 MHz swing across the path by eight. At commit d6838f2 chan at tt (extracted core) gives a step of 299.5 mV against 298.6 mV with the splitter of commit a7a9b34, and stab and noise at tt and ff_hot (schematic) move by at most 0.014 degree and 0.12 uV rms (89.44 against 89.56 uV rms at ff_hot). The pair gates' pseudo-resistors in the core (body at VDD, 0.13 Hz at ff_hot) were left as drawn, and the sink gates have none.
