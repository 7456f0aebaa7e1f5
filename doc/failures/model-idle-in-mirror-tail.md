# The first K blocks of the core run read idle in the mirror's tail

## What was seen
The first cut of the core run's K blocks (K at five node offsets and one full-scale sine) averaged the idle current from 0.1 µs after each sine's end. At tt the full-scale sine's quartic term came out at −0.83% of its mean current and the model's 150 mV step at 296.97 mV. With the idle taken later, the same core run gives −0.13% and 297.96 mV.

## Cause
When the sine stops, the mirror still carries the signal current that it built up at the start, and it decays over about 0.5 µs. A tenth of a microsecond after a full-scale sine the current into the node is still 260 nA away from idle, and 30 nA after a 50 mV sine, against a mean signal current of 617 and 68 nA. The blocks after the 0.6 V level also start with the node's current still settling for about 0.7 µs.

## Fix
Each block waits 0.5 µs after the node offset is set, averages idle for 0.3 µs, runs twelve cycles (the mean is taken over the last eight), waits 0.6 µs for the tail and averages idle again for 0.3 µs. The block at vcm_rst then gives K within 0.01% of the first 50 mV sine, which is measured with 0.5 µs on either side.
