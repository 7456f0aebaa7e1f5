kenit
=====

kenit is an echo-energy integrator for SKY130, designed at transistor level. It is the analog front end of a clip-on ultrasonic wall-thickness monitor: ten bursts of a 4 MHz piezo echo go in, and one held voltage comes out, Vout = K·∫vin² dt / Cout. A signal window is followed by an equal reference window with the input idle, the chip's ADC samples the result of each, and the microcontroller subtracts them.

The squarer is a pair of nfet_01v8 devices at one fixed overdrive, driven in antiphase by a capacitive-feedback phase splitter, so that their summed drain current is β·(VOD² + v²). A matched replica sink takes β·VOD² back out of the integrating node, a cascoded lvt PMOS mirror pours the rest into a MIM capacitor, and a follower drives the held result into the ADC's 2 pF. A synthesisable sequencer sets the phases from its clock.

```
            +-- inverting stage (-1) ---- vneg --||--+
VIN --1k--> |                             Cc         +--> squarer pair --> PMOS mirror --+
            +-- non-inverting stage (+1)  vpos --||--+    (gates at VB)                 | steering
                                                                                         v
IBIAS --> bias --> replica (VB), sink pair (gates on the splitter's common mode) <-- Cout --> follower --> VOUT
          vcm: vref, vsplit (divider and RC filters), vcm_rst buffer --- reset switch ---^
CLK, START, RST_N --> sequencer --> init_split, init_bias, rst_int, intg, HOLD, REF, DONE
```

Results
-------

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE levels above them), none yet from an extracted layout or the model. Each row names the bench of `signoff run signoff/kenit.toml` that made it. The run is the CI run (`.ci/run` in a fresh clone) of commit af2bbbe on 2026-12-24; the CI run of commit 0866670 the same day gave the same figures, and nothing that these benches simulate has changed since.

| Row | Limit | tt | ss_cold | ff_hot | ff_cold | ss_hot | Bench |
|---|---|---|---|---|---|---|---|
| step_tt | 285 to 315 mV | 297.7 | | | | | chan |
| step | 180 to 480 mV | 297.7 | 356.1 | 244.4 | 413.5 | 202.3 | chan |
| residual | at most 4 mV | 0.028 | 0.031 | 0.048 | 0.026 | 0.021 | zero |
| residual_mc | at most 4 mV, 20 samples | 0.084 (worst) | | | | | zero |
| drift | at most 200 mV | 6.4 | 2.5 | 18.0 | 4.4 | 2.8 | zero |
| drift_mc | at most 200 mV, 20 samples | 113 (worst) | | | | | zero |
| ripple | at most 3 % | 0.37 | 0.22 | 0.60 | 0.72 | 0.52 | ripple |
| noise | at most 200 uV rms | 74.9 | 62.3 | 89.6 | 66.5 | 84.6 | noise (.noise estimate) |
| power | at most 6.5 mW | 1.64 | | | | | chan |
| pm_inv | at least 60 deg | 101.0 | 104.1 | 97.7 | 100.7 | 100.6 | stab |
| pm_noninv | at least 60 deg | 79.7 | 82.8 | 76.2 | 77.6 | 80.9 | stab |
| pm_buf | at least 60 deg | 80.3 | 83.7 | 76.5 | 78.9 | 81.6 | stab |
| pm_vcm | at least 60 deg | 92.1 | 99.4 | 90.9 | 93.0 | 94.1 | stab |
| headroom_mc (project row) | at least 50 mV, 20 samples | | | | -74 (worst), not met | | headroom |
| linearity, agreement | | not built | | | | | model |
| seq_bench, seq_reset, flow rows | | not built | | | | | |

Step, residual and drift are in mV, ripple in %, noise in uV rms and the phase margins in degrees. The idle power at tt is 1.65 mW, and one chan transient takes 3.5 to 5 CPU minutes (doc/run_times.md).

Rows that are not met, and the parts of the specification that are not built yet, are listed with their figures and reasons in signoff/pending. The design review findings and the runs that cover them are in doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

Use
---

The build needs ngspice, xschem, Icarus Verilog and Python 3 with pytest, and the sign-off command `signoff`, which the project needs and does not contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

Run the channel at the typical corner, printing the step:

```
make chan
```

Run the tests (the measure tests, then `signoff run` on each configuration in signoff/):

```
make test
```

`make plots` redraws doc/plots/chan_tt.png, one measurement at tt. `make margins` runs the core's coupling gain and operating margins and each OTA's closed-loop range at tt and the three 1.62 V corners; its last results are in doc/margins.md.

Layout
------

| Path | Contents |
|---|---|
| xschem/ | leaf cells ota, ota_out, bias, vcm, sqr, rep, integ |
| spice/ | levels splitter, follower, core and kenit |
| rtl/ | sequencer, and its wrapper for d_cosim |
| benches/ | ngspice decks: chan, zero, noise, stab, headroom and the block runs |
| python/ | the ripple bench and the corner runner |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet and its plot, design review, margins, run times, design failure notes |
