# Splitter common-mode drift reached the pair but not the sink

## What was seen
With vsplit settled, `signoff sim signoff/kenit.toml chan --corner tt` still showed 291 mV of drift in the idle reference window. In a copy of that run that saved more nodes, the DC level of vneg rose by about 1.3 mV during the ten bursts and stayed there, and both pair gates followed it through Cc. The sink's gates, coupled to the quiet vsplit, did not, so the pair ran 2.4% above the sink for the whole reference window.

## Cause
A common-mode shift of the pair's gates changes the pair current by 2·β·VOD per volt on each gate, about 16 nA per millivolt here. The sink only cancels that term when its own gates see the same shift. Coupling the sink to vsplit protected it from every disturbance of the splitter outputs, the wanted one and the unwanted ones alike.

## Fix
Each sink gate now has half of Cc to vpos and half to vneg, so it follows the splitter's common mode and sees none of the differential signal. The pair minus the sink is then β·vd²/2 whatever the common mode does. The capacitor area is unchanged, and the splitter stages now drive Cc of the sink as well as of the pair. The rep cell's ports vsplit became vpos and vneg.

Part of the drift in that run was not physical (see the note on floating-gate charge in ngspice).
