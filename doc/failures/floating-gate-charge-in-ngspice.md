# Floating gates gained charge in ngspice at the default accuracy

## What was seen
At reltol = 1e-4 the pair's gates rose by about 0.27 mV with every burst and kept the gain after the bursts had ended, although no conducting path into them carried more than 0.15 pA. The reference window then integrated the shifted pair current, and `signoff sim signoff/kenit.toml chan --corner tt` gave a 147 mV step with 291 mV of drift in the idle window.

Runs of the first 20 us of that chan deck at tt (schematic), made by hand from the run folder of `signoff sim` with only the options and the end time changed, and not kept; the gate shift is taken between the same phase of the first and fourth burst:

| reltol | maximum step | gate shift, gp | CPU for 20 us |
|---|---|---|---|
| 1e-4 | 5 ns | 795 uV | 30 s |
| 1e-4 | 1 ns | 327 uV | 61 s |
| 1e-5 | 0.5 ns | 170 uV | 99 s |
| 1e-6 | 1 ns | 77 uV | 77 s |
| 1e-7 | 5 ns | 22 uV | 99 s |

In the same hand-made runs, the splitter replaced by ideal antiphase sources brought the shift at reltol = 1e-4 down to 108 uV, and the core alone driven by ideal sources showed about 30 uV over all ten bursts.

## Cause
The shift shrinks with every tightening of the tolerances, so it is an error of the simulation and not of the circuit. ngspice accepts a Newton solution once the last update is within reltol·|V| + vntol, so the charge on a node that only capacitors and gates touch is kept only to that accuracy at each time step, and the error adds up over thousands of steps. The gates swing by 130 mV at 4 MHz and sit at 0.75 V, so their tolerance at the default accuracy is 75 uV a step. A common-mode gate error of 1 mV moves the pair current by about 16 nA, which is 50 mV at VOUT over a window.

## Fix
The channel benches (chan, the ripple runs, headroom) run at reltol = 1e-7, where the remaining shift is about 0.1 mV over a window. zero has no signal on the gates and stays at 1e-4.

The tighter tolerance made one chan transient at tt take 225 s of CPU instead of 80 s. Part of that is won back by `set xtrtol=7` in the configuration's start-up lines: with an XSPICE device in the deck ngspice otherwise cuts trtol from 7 to 1, which only tightens the time-step control. The step moves by 0.3% at tt (298.5 to 297.7 mV), 1.1% at ff_hot (247.1 to 244.4 mV) and 2.7% at ff_cold (425.1 to 413.5 mV), and the ripple figure at ff_hot goes from 0.40% to 0.60%, all inside their limits, while a rippled run at ff_hot takes 340 s instead of about 2600 s on a full machine. One chan transient still takes more than the 2 minutes set for it; the times are in the run-time note in doc/.
