# A control line on a pseudo-resistor's midpoint gave 5 mV of residual

## What was seen
With the first drawn core, `signoff sim signoff/kenit.toml zero --corner ff_hot --samples 0` gave a residual of 5.05 mV against 0.07 mV on the schematic, over the 4 mV limit. The reference window drifted 4.4 mV further than the signal window. In a copy of that run that saved the gate nodes, the pair gate gn fell by about 15 uV per us whenever the dump path was closed (HOLD1 and RST2) and held still in the windows, so it sat 0.1 mV lower at the start of REF than at the start of SIG.

## Cause
The midpoint of gn's pseudo-resistor (two diode-connected lvt PMOS back to back) ran beside dump_b, with 6 fF of coupling out of about 40 fF on the node. Each dump edge moved the midpoint by about 0.3 V, far outside the pseudo-resistor's high-resistance region, so tens of pA flowed into gn until the midpoint had relaxed. The window before SIG follows a short dump phase and the one before REF a long one, so the two windows started from different gate voltages and the subtraction did not remove the difference.

## Fix
The layout script treats both pseudo-resistor midpoints like the gates they bias: their tracks and spines have vss on either side. The largest coupling from a control line to a midpoint is now 0.33 fF (init_bias_b, which only toggles in RST1), and the residual at ff_hot on the extracted core is 0.014 mV (`signoff sim signoff/kenit.toml zero --corner ff_hot --samples 0`).
