# Noise of the p-cascode bias line was frozen on the sink gates

## What was seen
The sampled-noise record (`make sampled_noise`, .noise on the schematic, commit 8ab1527) gave 141.0 uV rms of frozen error on the sink gates at tt and 165.5 uV rms at ff_cold. That sample drifts each window by 33.2 and 60.2 mV rms, and three times the ff_cold figure is 181 mV against the 200 mV of the drift row. The largest shares were the two units of the bias leg that sinks ibn_pcas (xbias.xmn5a and xbias.xmn5b, 65.5 uV each at tt and 85.7 uV at ff_cold), the p-cascode bias diode in rep (xcore.xrep.xm16, 47.3 and 60.6 uV) and the mirror's output device (xcore.xsqr.xm14, 36.3 and 30.9 uV). The same runs repeated at commit 95f6e69 gave the same figures.

## Cause
ibn_pcas sets the gates of the mirror's two output-side cascodes. Only the diode in rep (31 to 36 uS over the corners) and the cascode gates with their wire load held it, so the thermal noise of the 4 uA leg and of the diode stayed on the line up to its pole at 14 MHz (tt) and 15 MHz (ff_cold). These poles come from an .ac of the line's impedance in a copy of the reset_noise deck (schematic). The null loop passes that band, so it wrote the line's noise onto the sink gates along with the idle-current error it is meant to store.

## Fix
An 8 pF cap_mim_m3_1 (63.2 um on a side) now goes from ibn_pcas to vdd in xschem/bias.sch. It returns to vdd because the line biases PMOS gates, which must follow the supply. The same .ac check puts the line's pole at 0.59 MHz at tt, 0.61 MHz at ss_cold and 0.70 MHz at ff_cold. Both the leg's noise and the diode's own noise are filtered by it, because both enter the same node as currents.

The size comes from a sweep of 2 pF units (W = L = 31.6 um) added to a copy of the reset_noise deck at top level, run in ngspice outside signoff (schematic):

| Units | C (pF) | frozen, tt (uV rms) | frozen, ff_cold (uV rms) | drift, tt (mV rms) | drift, ff_cold (mV rms) |
|---|---|---|---|---|---|
| 0 | 0 | 141.0 | 165.5 | 33.2 | 60.2 |
| 1 | 2 | 106.0 | 114.5 | 24.8 | 41.5 |
| 3 | 6 | 93.6 | 92.7 | 21.8 | 33.4 |
| 4 | 8 | 91.9 | 89.3 | 21.4 | 32.2 |
| 5 | 10 | 90.9 | 87.4 | 21.2 | 31.5 |
| 10 | 20 | 89.3 | 84.0 | 20.8 | 30.2 |
| 20 | 40 | 88.8 | 82.9 | 20.7 | 29.8 |

The first row is the record itself. The same ngspice copy with no unit gives 140.5 uV at tt, so the rows agree with signoff's runs to about 0.5 uV.

Above 8 pF the figure only creeps towards what the core's own devices leave, while the start-up grows, because the leg's 4 uA must slew the capacitor through the diode's VSG (0.70 to 0.85 V) after power-up. The new bench bias_startup (benches/bias_startup.sp) ramps VDD and IBIAS from zero in 1 us with every node at zero and reports when the line's VSG stays within 1 mV and within 100 uV of its value at 20 us (`signoff sim records/kenit_records.toml bias_startup --corner CORNER --samples 0 --schematic`):

| | tt | ss_cold | ff_cold |
|---|---|---|---|
| within 1 mV (us) | 3.24 | 3.77 | 2.89 |
| within 100 uV (us) | 4.15 | 5.16 | 3.57 |

Without the capacitor the same deck at ss_cold gives 1.07 and 5.61 us (a copy with XCF1 removed). The 100 uV figure is set in both cases by the rest of the channel starting up, which kicks the line at ss_cold by 0.43 mV near 4 us without the capacitor and by 0.18 mV with it. The benches start the measurement at 10 us and the null runs after that, so the line has settled well before.

## Result
`make sampled_noise` at commit 8450abe (schematic .noise):

| | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| sink gate, frozen error (uV rms) | 141.0 | 91.8 | 165.5 | 89.4 |
| sink gates, drift of either window (mV rms) | 33.20 | 21.42 | 60.22 | 32.22 |

Three times the worst drift is now 97 mV (ff_cold). xcore.xrep.xm16 and the bias leg have left the four largest shares. What remains is the mirror's output device (xcore.xsqr.xm14, 36.4 and 31.1 uV), the sink devices themselves (xcore.xrep.xm11 and xcore.xrep.xm12, about 31 uV each), the mirror's input device (xcore.xsqr.xm12) and the output cascode's own noise (xcore.xsqr.xm15). These are devices of the drawn core that no bias line reaches, and even 40 pF would only bring the figure to 88.8 and 82.9 uV, so nothing more is added.

The pair gates' figures and the Cout samples do not change. On the extracted core, `signoff sim signoff/kenit.toml chan --corner tt --samples 0` gives a step of 298.6 mV and 1.64 mW, as in the CI run of commit aa5e4c7. `signoff sim signoff/kenit.toml zero --corner ff_cold --samples 0` gives a residual of 0.202 mV and a drift of 2.87 mV, against 0.237 and 2.5 mV in that CI run. The same run at commit 95f6e69, without the capacitor, gives 0.237 and 2.48 mV, so the capacitor moved the drift by 0.39 mV. The sink minus mirror current over HOLD1 is 0.40 nA against 0.23 nA without it, and both windows hold that error, so the residual did not grow. We did not trace this further. The line now recovers from the switching around the null with a time constant near 0.27 us, which is the likely reason.

The ripple bench and the other corners were not rerun with the capacitor, and no MOS capacitor was tried.
