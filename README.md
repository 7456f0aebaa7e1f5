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

Every figure below comes from the schematic (xschem leaf cells with junction areas and estimated wire loads, SPICE levels above them), none yet from an extracted layout or the model. Each names the `signoff run signoff/kenit.toml` bench that made it; the whole run was made on the tree of the commit that added this table.

RESULTS_TABLE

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

`make margins` runs the core's coupling gain and operating margins and each OTA's closed-loop range at tt and the three 1.62 V corners; its last results are in doc/margins.md.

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
| doc/ | design review, margins, run times, design failure notes |
