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
The shift shrinks with every tightening of the tolerances, so it is an error of the simulation and not of the circuit. ngspice accepts a Newton solution once every node has moved by less than reltol·|V| + vntol, so the charge on a node that only capacitors and gates touch is kept only to that accuracy at each time step, and the error adds up over thousands of steps. A common-mode gate error of 1 mV moves the pair current by about 16 nA, which is 50 mV at VOUT over a window.

We first read the table above as a reltol effect and ran the channel benches at reltol 1e-7. That was wrong. Below reltol 1e-6 the term reltol·|V| is under 1 uV on these nodes, and ngspice's default vntol of 1 uV sets the tolerance instead, so reltol 1e-7 bought CPU time and little accuracy. The first channel's steps were 1 to 4% low at that setting (ff_cold 413.5 mV against about 430 mV with vntol 1e-10), and two added .meas lines with par() moved the tt step by 0.95%, which is the sign of a result that depends on the step sequence.

## Fix
The channel benches (chan, zero and the ripple runs) take their options from benches/accuracy.inc: gear, reltol 1e-6, vntol 1e-11, abstol 1e-14, gmin 1e-15 and a 2 ns maximum step. This is the setting that the convergence sweep chose (`make convergence`, recorded in the note on convergence of the channel benches), the first one at which tightening vntol, reltol or the maximum step by one value moves the tt and the ff_cold step by less than 0.1% (schematic). On the first drawn core at tt (extracted, before Cout was resized), vntol 1e-12 moved the step by 0.010% and a 1 ns maximum step by 0.037%. One chan run at tt takes 103 to 112 s of CPU on the schematic and 145 s on the extracted core (run-time note). The `set xtrtol=7` of the configuration stays, because with an XSPICE device in the deck ngspice otherwise cuts trtol from 7 to 1, which only tightens the time-step control.
