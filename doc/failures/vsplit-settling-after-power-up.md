# vsplit still settling when the first measurement started

## What was seen
The first whole-channel run at tt (`signoff sim signoff/kenit.toml chan --corner tt`, schematic) gave a 42 mV step and 555 mV of drift in the signal window. In a copy of that run that saved more nodes, vsplit rose from 0.441 V to 0.504 V over the whole measurement, vneg followed it with a gain of two while vpos, held by its input capacitor, did not, and the pair's gates drifted apart by 45 mV.

## Cause
At the operating point the gates of the pair and the sink float wherever the leakage of their pseudo-resistors puts them (1.08 V at tt). The first init_bias after reset pulls them to VB, and the sink's coupling capacitors, which then went to vsplit, pulled 0.14 V of charge out of vsplit's 10 pF. The divider behind vsplit was 4.6 Mohm in all, so the kick decayed with a time constant near 6 us and was still tens of millivolts away when RST1 sampled vsplit on the splitter.

## Fix
- The divider is four times lower in resistance (8.8 uA, 16 uW) and each RC filter is set to 1.0 us, so a kick decays within a few microseconds.
- The sink's coupling capacitors no longer go to vsplit (see the note on the splitter's common mode), so the first bias init no longer kicks it.
- The benches start the measurement at 10 us, 9.5 us after reset. The operating point has the sequencer's outputs low while IDLE holds them high, so reset still kicks vref, vsplit and vcm_rst by a few millivolts, and the divider with its three filters settles with a slowest time constant near 2.7 us. With START at 5 us, a copy of the zero run at tt that saved the reference nodes showed vcm_rst still 69 uV high at the RST1 release, which alone broke the 50 uV allowed between the two releases (R4).
