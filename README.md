kenit
=====

kenit is an echo-energy integrator for SKY130, designed at transistor level. It is the analog front end of a clip-on ultrasonic wall-thickness monitor: ten bursts of a 4 MHz piezo echo go in, and one held voltage comes out, Vout = K·∫vin² dt / Cout. A signal window is followed by an equal reference window with the input idle, the chip's ADC samples the result of each, and the microcontroller subtracts them.

The squarer is a pair of nfet_01v8 devices at one fixed overdrive, driven in antiphase by a capacitive-feedback phase splitter, so that their summed drain current is β·(VOD² + v²). A matched replica sink takes β·VOD² back out of the integrating node, a cascoded lvt PMOS mirror pours the rest into a MIM capacitor, and a follower drives the held result into the ADC's 2 pF. Before each measurement a current null joins the mirror output and the sink drain onto the sink's gates, so the sink settles at exactly the mirror's idle current, and that correction is held for both windows. A synthesisable sequencer sets the phases from its clock.

```
            +-- inverting stage (-1) ---- vneg --||--+
VIN --1k--> |                             Cc         +--> squarer pair --> PMOS mirror --+
            +-- non-inverting stage (+1)  vpos --||--+    (gates at VB)                 | steering
                                                                                         v
IBIAS --> bias --> replica (VB), sink pair (gates on the splitter's common mode) <-- Cout --> follower --> VOUT
          vcm: vref, vsplit (divider and RC filters), vcm_rst buffer --- reset switch ---^
CLK, START, RST_N --> sequencer --> init_split, init_bias, dump, null, rst_int, intg, HOLD, REF, DONE
```

Results
-------

The core (sqr, rep and integ) is drawn in Magic and every channel bench simulates its extraction (capacitance only). The other blocks are simulated from their schematics (xschem leaf cells with junction areas and estimated wire loads, SPICE levels above them). Each row names the bench of `signoff run signoff/kenit.toml` that made it, in the CI run (`.ci/run` in a fresh clone) of commit aa5e4c7 on 2026-12-24. The core's own configuration, signoff/core.toml, passes in the same run: no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match of 57 devices and 20 ports, and its idle-balance row met.

| Row | Limit | tt | ss_cold | ff_hot | ff_cold | ss_hot | Bench |
|---|---|---|---|---|---|---|---|
| step_tt | 285 to 315 mV | 298.6 | | | | | chan |
| step | 180 to 480 mV | 298.6 | 355.0 | 247.5 | 419.5 | 209.4 | chan |
| residual | at most 4 mV | 0.288 | 0.116 | 0.027 | 0.237 | 0.036 | zero |
| residual_mc | at most 4 mV, 20 samples | 0.296 (worst) | | | 0.248 (worst) | | zero |
| drift | at most 200 mV | 6.3 | 14.4 | 36.1 | 2.5 | 11.0 | zero |
| drift_mc | at most 200 mV, 20 samples | 7.6 (worst) | | | 4.1 (worst) | | zero |
| ripple | at most 3 % | 0.33 | 0.39 | 0.39 | 0.70 | 0.30 | ripple |
| noise | at most 200 uV rms | 74.9 | 62.2 | 89.6 | 66.5 | 84.6 | noise (.noise estimate) |
| power | at most 6.5 mW | 1.64 | | | | | chan |
| pm_inv | at least 60 deg | 101.1 | 104.4 | 97.8 | 100.8 | 100.7 | stab |
| pm_noninv | at least 60 deg | 79.7 | 82.7 | 76.3 | 77.6 | 80.9 | stab |
| pm_buf | at least 60 deg | 81.1 | 84.6 | 76.5 | 79.7 | 81.6 | stab |
| pm_vcm | at least 60 deg | 91.9 | 98.6 | 90.7 | 92.6 | 93.7 | stab |
| vint_margin (project row) | at least 50 mV | 95.9 | 80.7 | 108.2 | 89.1 | 97.2 | chan |
| headroom_mc (project row) | at least 50 mV, 20 samples | | | | 81.9 (worst) | | chan |
| linearity, agreement | | not built | | | | | model |
| seq_bench, seq_reset, flow rows | | not built | | | | | |

Step, residual and drift are in mV, ripple in %, noise in uV rms, the phase margins in degrees and the margins in mV. Noise, power and the phase margins come from benches that hold no core layout (noise and stab run the splitter, the follower and the reference buffer), so they are schematic figures. The idle power at tt is 1.65 mW. One chan transient at tt takes about 145 s of CPU on the extracted core (run-time note in doc/).

On the schematic of the same commit the step is 335.8, 396.3, 479.3 and 233.0 mV at tt, ss_cold, ff_cold and ss_hot (`signoff sim signoff/kenit.toml chan --samples 0 --schematic`, run after the CI run): the drawn core's MIM fringe and gate wiring take about 13% of the gain, and Cout is sized for the extracted core. The schematic run at ff_hot stopped 24.4 us in with a time step too small at an inner node of a standard-cell buffer (design review, D7).

Rows that are not met, and the parts of the specification that are not built yet, are listed with their reasons in signoff/pending. The design review findings and the runs that cover them are in doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

Use
---

The build needs ngspice, xschem, Magic, Icarus Verilog and Python 3 with pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list. The last CI run ended SIGNOFF OPEN.

Run the channel at the typical corner, printing the step:

```
make chan
```

Run the tests (the measure tests, then `signoff run` on each configuration in signoff/):

```
make test
```

These targets run outside CI, and their results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make layout`, `make layout_plot` | the core's layout script, and the picture of the layout | doc/layout.md |
| `make convergence` | chan at tt and ff_cold with each simulator tolerance tightened and loosened | doc/convergence.md |
| `make transfer` | chan at six amplitudes at tt and ff_cold, fitted through the origin | doc/transfer.md |
| `make crossings` | the blocks' shortest benches at the corners that the locked ones leave out | doc/crossings.md |
| `make cases` | an early START, and an overload followed by a normal measurement | doc/cases.md |
| `make margins` | the core's coupling gain and operating margins and each OTA's range at tt and the 1.62 V corners | doc/margins.md |
| `make plots` | one measurement at tt | doc/plots/chan_tt.png |
| `make ripple_sweep` | the ripple at twelve phases over one period at ff_cold, against a clean run | doc/ripple_sweep.md |
| `make fast_clock` | chan and zero at ss_cold with the sequencer and CLK at 50 MHz | doc/fast_clock.md |
| `make sampled_noise` | .noise of each reset state at tt and ff_cold, referred to the step | doc/sampled_noise.md |

Layout
------

| Path | Contents |
|---|---|
| xschem/ | leaf cells ota, ota_out, bias, vcm, sqr, rep, integ |
| spice/ | levels splitter, follower, core and kenit |
| layout/ | Magic Tcl script of the core, and the script that draws its picture |
| rtl/ | sequencer, and its wrapper for d_cosim |
| benches/ | ngspice decks: chan, zero, noise, stab, reset_noise, the core's idle balance and the block runs |
| python/ | the ripple bench and its phase sweep, the fast clock, the corner runner, the convergence sweep, the transfer, the sampled noise and the linearity measure |
| signoff/ | configurations (kenit and core), locked limits and the pending list |
| crossings/ | configuration of the crossing corners, outside CI |
| records/ | configuration of the ripple sweep, the fast clock and the sampled noise, outside CI |
| tests/ | pytest cases, tests/cases/ (review cases run by make cases), tests/faults/ (planted faults) |
| doc/ | datasheet and plots, design review, layout, records, run times, design failure notes |
