# Precharge of the vref and vsplit filters

After a power-down or a reset, the divider in vcm charges the 10 pF filter capacitors of vref and vsplit through its own resistance and the 50 and 60 kohm filter resistors. That settling was the whole wake error at ss_cold (the failure note on the first measurement after power-down). We now precharge each capacitor from a low-impedance copy of the divider for the first microsecond of the wake.

## Sequencer output PRE

PRE is the tenth output of the sequencer and of its d_cosim wrapper. It comes from a register that the synchronised reset clears at once, so it is low in reset and in power-down and never glitches.

| Event | PRE |
|---|---|
| RST_N low or PD high | low at once |
| release of RST_N or PD | rises on the third clock edge after it, the first edge that the phase register takes |
| PRECHARGE_NS (1000 ns) later, in whole clocks | falls (10 clocks at 10 MHz, 50 at 50 MHz) |
| RST1 to DONE, and every later DONE | low |

A reset inside PRE ends it, and the next release starts a full one. In the channel, PRE reaches vcm through a kit driver (buf_2 and inv_2) for the gates and through two inv_2 in turn for the rail switches (below).

## Precharge strings

Each filter has its own string, so vref and vsplit are never joined. A string is the divider's own four resistors (res_high_po_0p35, 50, 50, 44 and 56 um), five of each in parallel, which is 40 kohm at tt. Its tap therefore lies on tapref or tapsplit, and the time constant on the 10 pF is about 100 ns, so ten of them fit in the microsecond of PRE. The first cut had twenty of each in parallel (10 kohm, 25 ns), and its 160 resistor instances made every channel run about 15% slower a Newton iteration (the run-time note), so the strings now have 40. The string is closed to VDD and VSS by rail switches and joined to the filter node by a gate.

| Device | vref string | vsplit string | Reason |
|---|---|---|---|
| top rail switch, pfet_01v8 L=0.35 | 180 um | 120 um | sized against the bottom switch for the tap |
| bottom rail switch, nfet_01v8 L=0.5 | 70 um | 100 um | |
| gate to the filter node, nfet_01v8_lvt L=0.15 and pfet_01v8_lvt L=0.35 | 5 and 10 um | 5 and 10 um | conducts at mid-rail at ss, -20 C and 1.62 V |

The rail switches are standard-Vt because the open string puts up to 1 V across them. A pfet_01v8_lvt of L=0.35 with 0.99 V across it and its gate off leaks 0.12 uA/um at ff_hot, where a pfet_01v8 leaks 14 fA/um. A first cut with lvt rail switches leaked 9.2 uA through the top switch and pulled vref to 1.83 V at ff_hot.

The order of opening at the end of PRE matters more than the sizes. If the bottom switch opens a nanosecond before the top one while the gate is still closed, the string drives the 10 pF toward VDD and leaves a kick of tens of millivolts, which the filters do not remove within the wake. So the gates open first, from the lightly loaded driver, and the rail switches follow through two inverters in turn, which open the top switch before the bottom one. The open string then rests near VSS, where the lvt PMOS of each gate has its gate at VDD and its source near the filter node, so it stays off. In power-down the rail switches are open and the strings draw nothing.

Note that the kit's resistor models do not apply `mult` or `m` to res_high_po_0p35 (the model's inner subcircuit uses it only for mismatch), so a string drawn as one instance with mult=20 simulates as one resistor. The arrays are written as xschem instance arrays (R20[4:0]), which the netlist expands into five instances.

## Results

The figures in this section come from the first cut, with twenty resistors of each kind in a string, at commit 876448d. The strings of five were run at commit e5225bb on the vcm deck alone and in the wake bench:

| Figure, strings of five | ss_cold, 1.62 V | ff_hot, 1.98 V | tt |
|---|---|---|---|
| vref at the end of PRE, against its settled level | -2.25 mV | +0.72 mV | |
| vsplit at the end of PRE, against its settled level | -0.30 mV | +0.64 mV | |
| vref kick as PRE ends | -0.75 mV | +0.39 mV | |
| vsplit kick as PRE ends | -0.71 mV | -0.46 mV | |
| vref 10 us after the release | -19.0 uV | +0.5 uV | |
| vsplit 10 us after the release | -16.8 uV | +0.6 uV | |
| wake_step_pct, extracted core | 0.0063% | 0.0035% | 0.0022% |

The vref string lands 2.25 mV low at ss_cold, because its rail switches were sized against the 10 kohm string, and the wake takes it within 19 uV of its level by 10 us, as close as the strings of twenty (-10.7 uV nominal and up to 18 uV in mismatch, in Strings alone below).


All figures are at commit 876448d. The wake, zero and chan runs are on the extracted core; vcm, bias and the OTAs are schematics in every run. The earlier figures are the CI run of commit 60f7e9a.

| Figure | Corner | Now | Before | Limit |
|---|---|---|---|---|
| wake_step_pct | ss_cold | 0.0033 % | 0.796 % | 0.5 % |
| wake_step_pct | tt | 0.0023 % | 0.235 % | 0.5 % |
| wake_us | ss_cold, tt | 10.105 us | 10.105 us | |
| pd_current_ua | ff_hot | 0.8388 uA | 0.838 uA | 10 uA |
| pd_current_ua | tt | 4.306 nA | 4.29 nA | 1 uA |
| pm_vcm | ss_cold | 98.59 deg | | 60 deg |
| residual_mv | ss_cold | 0.0368 mV | 0.012 mV | 4 mV |
| residual_mv | tt | 0.1317 mV | 0.125 mV | 4 mV |
| drift_mv | ss_cold | 13.78 mV | 13.91 mV | 200 mV |
| drift_mv | tt | 6.99 mV | 6.94 mV | 200 mV |
| vcm_rst_diff_uv | ss_cold | -7.48 uV | | -50 to +50 uV |
| vcm_rst_diff_uv | tt | +0.73 uV | | -50 to +50 uV |
| step_mv (chan) | tt | 299.656 mV | 299.627 mV | 285 to 315 mV |
| power_mw (chan) | tt | 1.642 mW | | 6.5 mW |
| vint_margin_mv (chan) | tt | 95.88 mV | | 50 mV |

The wake runs were copies of benches/wake.sp with probes added, one ngspice run each. Each node is listed with the last time after the release at which it was more than 100 uV from its level at the second START, and with its error at the first START.

| Node | ss_cold, last 100 uV | ss_cold, at START | tt, last 100 uV | tt, at START |
|---|---|---|---|---|
| ibn_pcas | 3.95 us | 0.0 uV | 3.55 us | 0.0 uV |
| VB (ibp_rep) | 5.03 us | +3.1 uV | 3.08 us | +1.2 uV |
| vref | 6.35 us | -13.1 uV | 1.35 us | -4.2 uV |
| vsplit | 6.47 us | -16.8 uV | 2.11 us | -7.6 uV |
| vcm_rst | 5.73 us | -9.8 uV | 1.83 us | -3.4 uV |

PRE lasted 1.000 us in both runs (0.705 to 1.705 us). At its end vref and vsplit were 0.97 and 0.76 mV below their final levels at ss_cold, and 0.45 mV above and 0.10 mV below them at tt.

The same probe deck at ff_hot gave a wake step of 4.52% (4.21% before), which still misses for the pseudo-resistor node of the failure note. There vsplit was 32 uV below its final level at the first START and vref 8.5 uV, after last being 100 uV away at 3.47 and 4.06 us. The step moved by 0.31 points, which we have not traced. The vsplit creep at ff_hot below is a candidate.

## A 5 us wake, as a record

The product's wake stays 10 us. For the record we ran the same probe deck with a copy of the sequencer built with WAKE_NS = 5000 and the benches' timeline moved 5 us earlier (START at 6 us, the second at 77 us), on the extracted core.

| Figure | ss_cold | tt |
|---|---|---|
| wake_step_pct | 0.045 % | 0.0004 % |
| wake_us | 5.105 us | 5.105 us |
| vref at the first START | -157.8 uV | -9.8 uV |
| vsplit at the first START | -159.4 uV | -15.0 uV |
| vcm_rst at the first START | -112.4 uV | -7.7 uV |
| VB (ibp_rep) at the first START | -38.5 uV | +2.6 uV |

At ss_cold vref, vsplit and vcm_rst were still more than 100 uV from their levels at the first START. The wake step is within the 0.5% of the wake row at both corners, but the mismatch record below leaves up to about 0.3 mV on vref and vsplit at 5 us, and the zero-input rows (vcm_rst at the two releases among them) were not run with the shorter wake. A 5 us wake is therefore not judged here.

## Sequencer bench and flow

The self-checking bench (`make seq`) checks PRE on every clock at 10 and 50 MHz against the release that started the wake, and the length of every PRE that no reset cut short. Every wake must contain exactly one full PRE. The scenarios added for it are a 0.5 us PD in DONE, a 0.25 us PD inside the PRE that follows, and RST_N asserted inside PRE, each followed by a full wake and a measurement. Every check that outputs are at rest 1 ps after RST_N or PD now includes PRE. The reset test counts PRE among the outputs that must never be unknown. `make seq` gives failures = 0 and reset_unknowns = 0. Three edits of the RTL made on a copy (PRE one clock short, PRE set in reset, PRE also high in RST1) gave 64, 102 and 112 failures. The planted faults in rtl/ still apply, and the bench on a patched copy gives 164 failures (null_in_rst2) and 437 (win_decode).

`make flow` at commit 876448d gave these figures from the routed layout, beside those of doc/flow.md (commit 639faa6).

| Figure | Value | Before |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ns | 0.2377 (removal, release_sync[1] to phase[1]) | 0.2661 |
| slack_fast_ns | 0.1403 (the same path) | 0.1492 |
| power_50mhz_uw | 152.0 | 159.0 |
| power_10mhz_uw | 33.3 | 34.5 |
| seq_leakage_ff_nw | 2700 | 2740 |

## Strings alone

A deck of vcm alone (kit drivers on PRE, PD released at 0.5 us, PRE from 0.8 to 1.8 us, 40 us in all) gives the level at the end of PRE against the level with PRE low at 40 us. It ran on the vcm schematic without mismatch, and then with ten fixed-seed mismatch samples (seed 1) at each corner.

| Figure | ss_cold, 1.62 V | ff_hot, 1.98 V | ss_cold, 10 samples | ff_hot, 10 samples |
|---|---|---|---|---|
| vref at the end of PRE, against its settled level | -0.89 mV | +0.88 mV | -2.38 to +3.09 mV (sd 1.56) | -0.96 to +5.74 mV (sd 1.90) |
| vsplit at the end of PRE, against its settled level | -0.50 mV | +1.03 mV | -2.27 to +4.36 mV (sd 1.87) | -1.11 to +7.00 mV (sd 2.28) |
| vref kick as PRE ends | -0.54 mV | +0.42 mV | -0.97 to -0.26 mV | -0.32 to +0.90 mV |
| vsplit kick as PRE ends | -0.42 mV | -0.50 mV | -1.04 to -0.17 mV | -1.58 to -0.08 mV |
| vref 10 us after the release | -10.7 uV | -7.1 uV | -18.2 to +17.7 uV | -9.2 to -4.2 uV |
| vsplit 10 us after the release | -9.5 uV | -26.5 uV | -16.3 to +15.8 uV | -32.1 to -19.6 uV |
| vref 5 us after the release | -202 uV | +30 uV | -333 to +313 uV | -32 to +252 uV |
| vsplit 5 us after the release | -170 uV | -19 uV | -305 to +311 uV | -90 to +179 uV |

Without mismatch both strings land within about 1 mV. With mismatch the spread is that of the divider itself (its settled vref has a standard deviation of 1.6 mV at ss_cold across the same samples), because the divider's single resistors vary more than the twenty-fold copies. The 10 us wake removes it, a 5 us wake does not.

At ff_hot vsplit still moves by about 25 uV between 10 and 40 us. We have not traced it. The likely source is the open string, which rests near VSS and charges only through the leakage of the gate.

## Runs

- `signoff sim` of a copy of signoff/kenit.toml with a bench `wake_probe` (benches/wake.sp with `.print` and measures of the five nodes), `--corner ss_cold`, `--corner tt` and `--corner ff_hot`, `--samples 0`.
- `signoff sim` of the same copy with a bench `vcm_precharge` (the deck above) and two rows on its figures with `samples = 10`, `--corner ss_cold,ff_hot`, first with `--samples 0` and then with `--samples 10`.
- `signoff sim` of the same copy with a bench `wake5_probe` (the probe deck on the 5 us copy), `--corner ss_cold` and `--corner tt`, `--samples 0`.
- `signoff sim signoff/kenit.toml pd --corner ff_hot` and `--corner tt`, `stab --corner ss_cold`, `zero --corner ss_cold` and `--corner tt`, `chan --corner tt`, all `--samples 0`.
