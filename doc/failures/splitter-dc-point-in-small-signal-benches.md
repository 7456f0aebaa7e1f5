# The small-signal benches put the splitter outputs off vsplit at ss_cold

## What was seen
In the crossings run the operating point of the stab bench left the inverting stage's output 180 mV below vsplit and the non-inverting stage's output 133 mV above it at every ss_cold crossing, and at the locked ss_cold corner too. The noise bench showed the same at ss_cold. The phase margins and the noise were therefore taken at a shifted operating point, although every row was met.

## Cause
In the channel the init switches set each stage's output to vsplit in RST1, and the pseudo-resistors only hold that level for one measurement. The small-signal benches run with init released, so the DC point comes from the pseudo-resistors against the junctions of the off init switches. At ss_cold the held-off pseudo-resistors conduct less than those junctions leak.

## Fix
stab and noise place a 10 Gohm resistor (noiseless in the noise bench) across Cf of the inverting stage and from the non-inverting stage's input to vsplit. The corners lie under 10 Hz, so the loops are unchanged above it, and the outputs now sit within 0.3 mV of vsplit. At ss_cold the phase margins moved by less than 0.3 degrees and the noise from 62.33 to 62.21 uV rms (`signoff sim signoff/kenit.toml stab --corner ss_cold` and `noise --corner ss_cold`, schematic).
