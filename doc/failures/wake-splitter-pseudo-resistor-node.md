# First measurement after power-down off by 4% at ff_hot

## What was seen
The wake bench holds PD high from the operating point, releases it with RST_N at 0.5 us, and takes two 150 mV measurements, the first on the first DONE. At tt the first step is within 0.235% of the second, but at ss_cold it is 0.80% off and at ff_hot 4.2% (268.06 against 257.23 mV), against the 0.5% of the wake row. At ff_hot both steps are off: a normal chan run gives 248.30 mV, and the same deck with PD held low gives 248.29 and 248.27 mV, so two measurements in a row agree within 0.007% when no power-down comes before them. These are `signoff sim signoff/kenit.toml wake --corner C` runs at commit ae657f8 with document changes only, and copies of the ff_hot run with PD held low and with measures added, on the extracted core.

## Cause
The middle node of the inverting stage's feedback pseudo-resistor (two diode-connected lvt PMOS back to back, their well at VDD) has no DC path but leakage. Normally it rests at 0.940 V at ff_hot, above the summing node, where the junction leakage to the well balances the diodes' own current. In power-down the splitter's nodes fall to VSS and take it down, and after the release it sits at 0.653 V at 10.9 us and is still there at 45 us, because only the junction leakage lifts it again. Its level sets the pseudo-resistor's leakage into the summing node, so the splitter's output drifts otherwise during the windows and the held result moves. The non-inverting stage's middle node moves far less (0.653 against 0.659 V). The vref and vsplit filters add a smaller part: 0.19 and 0.21 mV short of their settled levels at the START on the first DONE, which is the whole of the error at ss_cold, where leakage is slow.

## Fix
For the filters, a precharge of vref and vsplit from a copy of the divider for the first microsecond of the wake (the note on the precharge). With it the wake step is 0.0033% at ss_cold and 0.0023% at tt on the extracted core. For the pseudo-resistor node at ff_hot, none yet, and the row stays in signoff/pending as failing. A fix changes the plan's splitter or power-down, so it gets a review first. The ways open are to keep the pseudo-resistors' nodes at their level through power-down (the splitter's summing and output nodes held near vsplit rather than dropped to VSS) and to give the middle node a defined level that does not depend on leakage.
