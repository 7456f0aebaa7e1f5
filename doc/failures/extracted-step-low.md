# The extracted core gave a step 13% low

## What was seen
With the core's layout key in kenit.toml, `signoff sim signoff/kenit.toml chan --corner tt --samples 0` gave a step of 260.5 mV against 300.9 mV on the schematic at the same tolerances, below the 285 mV of step_tt.

## Cause
The extraction adds capacitance that the schematic did not carry, and the gain falls with all of it:
- Every MIM unit has a fringe of about 0.53 fF per um of top-plate edge, which the kit's area model does not hold. On Cout's eight units that is 515 fF from vint to vss, 5.4% of Cout.
- The pair's gates carry 42 to 47 fF of wiring to vss, so kc falls from 0.849 to 0.834 (K falls with kc squared, about 3.5%).
- The splitter outputs carry about 260 fF more each, and the step fell by a further few percent that we did not split up further.

## Fix
Cout's eight units went from 24.45 um to 22.57 um on a side, which brought the extracted step at tt to 299.3 mV. The layout then kept the sink gates' routing off isink, which follows vint (2.6 fF of coupling cost about 3% of the step), and the step rose to 310.3 mV. The units are now 23.06 um, for 298.6 mV at tt on the extracted core (`signoff sim signoff/kenit.toml chan --corner tt --samples 0`). The schematic alone now gives a higher step than the extracted core, and the datasheet gives both. The size sits once in xschem/integ.sch and once in the table of layout/core.tcl.
