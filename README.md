# Coeta

Coeta is a MOS-only voltage reference hard macro in SKY130 for the always-on domain of a chip. It gives 0.600 V after a single-point trim on a gate load of up to 1 pF, draws under 4 uA, and returns from power-down with READY at a fixed 33 cycles of its 32.768 kHz clock.

A weak-inversion core adds the PTAT difference of two nfet_01v8 devices at unequal current density, taken across a high-resistance poly resistor, to the Vgs of an output transistor. Its PTAT current comes from 16 matched pfet_01v8 units in a 1:10:5 ratio, which rotate one position every clock cycle (dynamic element matching, DEM), so their mismatch becomes a ripple at the clock rate. A switched-capacitor integrator samples the core once in each of the 16 rotation states, sums the samples on Ci, and hands G times their mean to a hold capacitor that drives OUT. The core is flat in temperature at its own level of about 0.761 V, and G = 16 Cs / Ci = 1600/2021 = 0.792 at mid-code takes that to 0.600 V, less about 3 mV that the summing node's parasitic carries in. Ci includes a 9-bit CDAC of 9.25 fF unit cells, which is the trim. A SystemVerilog sequencer steps the rotation, the integrator's phases and power-down. The core, refgen, is drawn in Magic and every macro bench simulates its extracted layout.

```
                                 VCORE                                        OUT
 CLK ──┬───────────────┐  ┌────────────┐     ┌──────────────────────┐   ┌──────┐
       │  ┌──────────┐ │  │ refgen     │     │ integrator           │   │ Ch   │
 PD ───┼─►│sequencer │ │  │ core       ├────►│ Cs ─► OTA with Ci    ├──►│ hold ├──►
 RST_N─┼─►│   (SV)   │ │  │ 16 units   │     │ (Ci holds the CDAC)  │   └──────┘
 TRIM ─┼─►│          ├─┼─►│ loop amp   │     └──────────▲───────────┘
       │  └────┬─────┘ │  │ start-up   │ PGATE ┌───────┐│ VCM, OTA bias
       │       │       │  └─────┬──────┴──────►│biasgen├┘
       │       ▼       ▼        ▲              └───────┘
       └──► phasegen, swdrv ────┴──► rotation switches, integrator switches
                                                 READY ◄── sequencer
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 91aabd7, started at 00:05 UTC on 2026-12-24, with an empty HOME. It ran `signoff run signoff/coeta.toml` whole, which ended SIGNOFF OPEN with only the parts listed in signoff/pending open, and `signoff run signoff/refgen.toml`, which ended SIGNOFF PASS. The whole run took 2806 s (46.8 minutes) on eight cores. refgen was simulated as its extracted layout and every other block as its schematic, with the estimated wire loads of analog/coeta.sp. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). No figure comes from a model yet.

| Row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Settled OUT at code 256 (wake) | 0.57 V to 0.63 V at tt, 0.545 V to 0.655 V | 0.5991 V | 0.6071 V | 0.5935 V |
| READY after PD release (wake) | 48 cycles or fewer | 33 | 33 | 33 |
| OUT at READY against settled (wake) | 0.5% or less | 0.008% | 0.021% | 0.009% |
| Supply current, one conversion (wake) | 4 uA or less at tt | 3.07 uA | 2.58 uA | 3.88 uA |
| Ripple at OUT (wake) | 1 mV p-p or less at tt | 0.25 mV | 0.19 mV | 0.34 mV |
| Box TC, mean of 16 states, 0 C to 70 C (tc, extracted refgen) | 150 ppm/C or less (stretch 60) | 25.5 ppm/C | 12.4 ppm/C | 48.7 ppm/C |
| Line regulation, 1.62 V to 1.98 V (line) | 20 mV/V or less | 1.35 mV/V | 1.79 mV/V | 0.30 mV/V |
| Power-down current, CLK running (powerdown) | 100 nA or less at fast_hot | 0.24 nA | 0.15 nA | 0.58 nA |
| Core start-up, worst of ramp, dip, slow ramp and PD release (startup) | 300 us or less | 204.4 us | 173.9 us | 173.9 us |
| Core loop phase margin, worst of 16 states (loop) | 45 degrees or more | 59.5 | 67.8 | 50.1 |
| OTA phase margin, worst of 8 configurations (ota) | 60 degrees or more | 81.9 | 80.2 | 79.8 |
| 0.1 Hz to 10 Hz noise, estimate from .noise (noise) | 15 uVrms or less, stretch | 28.7 uVrms (missed) | | |

| Start-up event (startup) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 us supply ramp | 158.1 us | 158.1 us | 127.5 us |
| Supply dip to 0 V | 188.6 us | 158.1 us | 127.5 us |
| 1.5 ms ramp, from its end | 71.3 us | 71.3 us | 71.3 us |
| PD release | 204.4 us | 173.9 us | 173.9 us |
| Cs kick residue at the sampling edge | 0.77 mV | 0.87 mV | 0.92 mV |

The trim bench ran 20 fixed-seed mismatch samples at tt. Each is converted at code 256 from an active operating point at 27 C, trimmed by the ratio of Ci, and converted again at 0 C and 70 C, with OUT read 2 us after the hold opens. The DEM-off figures run the untrimmed, trim and 70 C path with the rotation frozen in state 0.

| Figure (trim, 20 samples) | Limit | Mean and 3 sigma, worse side | Mean | 3 sigma | Range |
|---|---|---|---|---|---|
| Error at 0 C after trim | within 1.0% | -0.20% | -0.078% | 0.12% | -0.169% to -0.013% |
| Error at 70 C after trim | within 1.0% | 0.32% | 0.244% | 0.07% | 0.198% to 0.281% |
| Untrimmed error at 27 C | reported only | -2.40% | -0.421% | 1.98% | -1.555% to 1.060% |
| Untrimmed error at 27 C, DEM off | reported only | -3.39% | -0.595% | 2.80% | -2.163% to 0.980% |
| Error at 70 C after trim, DEM off | reported only | 0.32% | 0.243% | 0.08% | 0.204% to 0.290% |

| Project row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Ripple at every corner (wake) | 1 mV or less | 0.25 mV | 0.19 mV | 0.34 mV |
| Start-up sensor margin under the Cs kick (wake) | 0.05 V or more | 0.238 V | 0.197 V | 0.228 V |
| Lowest summing node, code 256, from PD release (wake) | -0.2 V or higher | -0.017 V | -0.012 V | -0.020 V |
| Lowest summing node, PD in periods 15 and 17 and RST_N in the hold (powerdown) | -0.2 V or higher | -0.017 V | -0.012 V | -0.020 V |
| Lowest summing node, first conversion at code 0 (codes_change) | -0.2 V or higher | -0.087 V | -0.086 V | -0.090 V |
| Lowest summing node, first conversion at 511 after a change from 0 (codes_change) | -0.2 V or higher | -0.051 V | -0.040 V | -0.057 V |
| OUT at code 0 (codes) | 0.58 V or less | 0.5318 V | 0.5391 V | 0.5269 V |
| OUT at code 511 (codes) | 0.62 V or more | 0.6855 V | 0.6956 V | 0.6792 V |
| Trim range, scaled to 0.600 V (codes) | 150 mV or more | 154.0 mV | 154.7 mV | 154.0 mV |
| Trim step at mid-code, scaled to 0.600 V (codes) | 0.3 mV or less | 0.297 mV | 0.298 mV | 0.297 mV |
| OUT(0)/OUT(256) (codes) | 0.889 or less | 0.8878 | 0.8880 | 0.8876 |
| OUT(511)/OUT(256) (codes) | 1.143 or more | 1.1444 | 1.1458 | 1.1442 |
| TRIM 0 to 511 with READY high, against the same run two conversions earlier (codes_change) | 1 mV or less | 0.084 mV | 0.012 mV | 0.015 mV |
| Boundary order and trim latch order (phases) | both 1 | 1, 1 | 1, 1 | 1, 1 |

Every row that was measured was met, except the noise stretch row, which gates nothing. DEM takes the untrimmed spread at 3 sigma from 2.80% to 1.98%. After trim at 70 C both spreads are small, since the error there is set by the core's curvature and the integrator, which DEM does not touch. The trim margins are thin, 0.1% to 0.3% on the two ratios. The step grows towards code 511 (about 0.39 mV there), since OUT follows 1/Ci.

signoff/refgen.toml passed every check in the same run. DRC has zero errors in KLayout's deck and in Magic's, LVS matches, the extracted wiring comes to 3.00 pF, the area is 39,374 um2, and the tc row on the extracted refgen alone gives the tc figures above. Its planted fault (refgen_wrong_branch, a B switch strapped to branch A) is caught by LVS. The macro's planted circuit fault (ota_zero_resistor, Rz netlisted at l = 40) is caught by ota_stability.

![OUT and READY at wake-up, tt, from a wake run of an earlier design (commit 3d360be), not redrawn for this build](doc/wake_tt.png)

## Set-up and use

You need the SKY130 kit in $PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout, a python3 with its venv module, and `signoff`, the project's sign-off command. Only `signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. Both commands below make a venv in build/venv from the first python3 on PATH and install numpy, pytest and matplotlib into it (requirements.txt), so they work on a fresh machine and with an empty HOME.

| Command | What it does |
|---|---|
| `make wake` | the main job: checks the tools, builds the sequencer and the refgen layout, runs the whole macro from power-down release at tt, prints READY's cycle and OUT, and writes build/wake.png |
| `make test` | passes the tests: the measurement code's tests, and the sequencer's reset test and self-checking bench in Icarus |
| `make signoff` | `signoff run signoff/coeta.toml`, every bench at every corner; `signoff run signoff/refgen.toml` signs off the drawn core |
| `make layout`, `make layout-png` | build/gds/refgen.gds from layout/refgen.tcl, and doc/refgen_layout.png from it |
| `make reference` | the whole-macro benches at the CI settings and at reltol=1e-4, and their differences (REF_BENCHES and REF_CORNERS narrow it) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml) |

## Conditions of use

Hold PD or RST_N asserted until VDD is within 1.62 V to 1.98 V, since READY is a count and does not watch the core. PD is taken at the next rising edge of CLK. If the macro is active, that edge starts one clearing period in which READY falls and Ci is emptied, and power-down follows at the edge after it. RST_N low powers the macro down at once, without a clock, and clears the sequencer.

| Event | READY |
|---|---|
| PD sampled low (cycle 0) | rises at cycle 33 |
| RST_N released with PD low | rises 36 rising edges after the release (two synchroniser edges, then cycle 0) |
| PD high for one period while active | clearing period, then a new wake-up from the edge that samples PD low, READY at cycle 33 |
| TRIM changed with READY high | the new code is taken after two agreeing samples and reaches the CDAC in the reset of the next conversion; OUT moves only at that conversion's hold |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| CLK | input | 32.768 kHz clock of the always-on domain |
| RST_N | input | sequencer reset, asserted asynchronously (the macro powers down at once), released synchronously |
| PD | input | power-down, active high, taken at the next rising edge of CLK, after one clearing period if active |
| DEM_EN | input | 1 in normal operation; 0 freezes the rotation at state 0 |
| TRIM[8:0] | input | trim code, OUT rises with the code, mid-code 256; synchronised and applied at the start of a conversion |
| OUT | output | 0.600 V after trim, for a gate load of up to 1 pF; at VSS in power-down |
| READY | output | high while OUT is valid |

## Operation

One conversion takes 18 clock periods and exactly 16 samples. Cs (100 unit cells, 0.925 pF) samples VCORE while CLK is high and is emptied into Ci while CLK is low, in periods 0 to 15, one in each rotation state. REF steps from VCM to VSS at the start of period 16, which removes VCM from the result, and stays there through period 17, whose low half closes the hold and copies the OTA's output to Ch and OUT. The OTA thus settles for about 46 us after the step. phasegen orders the conversion boundary from delayed copies of CLK, with d about 0.44 us at tt: the hold opens at the rising edge, REF returns to VCM at d, the Ci reset closes at 3d, and the trim latch opens at 4d, inside the reset, and closes at the falling edge just before the reset opens.

Wake-up counts from the rising edge that samples PD low. The start-up pulse SU is high in cycles 1 and 2, OUT and Ch are precharged towards VCORE through 3.6 MOhm in cycles 2 to 14, Ci is held in reset from cycle 0 to 14, the first conversion runs in cycles 15 to 32, and READY rises at cycle 33. A level-sensing injector also starts the core whenever a copy of the unit current falls below about a fifth of nominal, so a supply dip or a slow ramp needs no pulse.

## Blocks

| Block | File | Contents |
|---|---|---|
| refgen | analog/refgen.sp, layout/refgen.tcl | core pair, Rptat and Rout (res_high_po_0p35 segments), output device, 16 units with rotation switches, loop amplifier, start-up, power-down; drawn in Magic |
| biasgen | analog/biasgen.sp | OTA bias, VCM (about 0.32 V, 5.5 pF) and a follower that pulls VCM back after REF returns |
| ota | analog/ota.sp | two-stage Miller OTA, lvt PMOS input pair |
| cdac | analog/cdac.sp | 9-bit binary array of unit MIM cells and their switches |
| integrator | analog/integrator.sp | Cs, fixed part of Ci, sampling, reset, REF, hold, current-limited precharge and clear switches, Ch |
| phasegen | analog/phasegen.sp | non-overlapping phases from CLK, and the power-down order |
| swdrv | analog/swdrv.sp | rotation line drivers and the trim latch |
| sequencer | rtl/coeta_sequencer.sv, analog/sequencer.sp | the logic, and its d_cosim view for ngspice at the macro's own supply |
| coeta | analog/coeta.sp | the top level, with estimated loads on the wires between blocks |

The refgen layout keeps the estimated loads of analog/coeta.sp on VCORE (200 fF) and PGATE (100 fF). They stand for the wires from refgen to biasgen and the integrator, which the extraction of refgen alone does not hold.

## Layout

layout/refgen.tcl places the kit's own device generators in Magic and draws the straps. The 16 units with their switches sit common-centroid in a 4 by 4 array inside a ring of dummy units. The eleven core devices form one common-centroid row with M1 at the centre and dummies at both ends. Rptat and Rout are interleaved from 179 equal segments (w = 0.35 um, l = 10 um) with dummies at the ends. Ports are labelled on metal in the top cell. doc/design_notes.md describes the layout and its failures.

![refgen layout](doc/refgen_layout.png)

## Accuracy of the deck settings

Every whole-macro deck takes its settings from benches/macro_settings.inc: `tran` steps of at most 0.1 us, ngspice's default reltol and gmin of 1e-15 S. gmin of 1e-12 S made OUT drift by -37 uV a period at slow_cold, which the droop bench traced (doc/design_notes.md). The trim bench runs at 0.2 us with trtol=3 and Gear integration (benches/trim_settings.inc). Against trtol=1 with the trapezoidal rule, trtol=3 moved the error figures of two seeded samples by 0.027 points or less, and Gear moved a conversion by 41 uV or less. The trapezoidal rule at 0.2 us flipped phasegen's VZ latch in two samples.

`make reference` runs the whole-macro benches at the CI settings and at reltol=1e-4 and prints each figure's difference. For this build, the reltol=1e-4 half ran at all three corners (`signoff sim sweeps/reference.toml wake line codes codes_change startup powerdown --corner tt,slow_cold,fast_hot -j 8`, started 01:49 UTC on 2026-12-24, design of 91aabd7, refgen extracted, the other blocks schematic), and the CI settings' figures are those of the clean-clone CI run above. Each cell gives the CI figure, the reltol=1e-4 figure and the difference.

| Figure (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Settled OUT (wake) | 0.599059 to 0.598979, -0.080 mV | 0.607099 to 0.607173, +0.074 mV | 0.593537 to 0.593745, +0.208 mV |
| Supply current (wake) | 3.07442 to 3.07403, -0.39 nA | 2.58204 to 2.58196, -0.08 nA | 3.88026 to 3.87986, -0.40 nA |
| OUT at READY against settled (wake) | 0.00838102 to 0.000153274, -0.0082 points | 0.0211949 to 0.0162255, -0.0050 points | 0.00919007 to 0.00447309, -0.0047 points |
| Ripple (wake) | 0.248569 to 0.225228, -0.023 mV | 0.187058 to 0.185175, -0.002 mV | 0.339248 to 0.328098, -0.011 mV |
| Lowest summing node (wake) | -0.0166505 to -0.0164207, +0.23 mV | -0.0122467 to -0.0117419, +0.50 mV | -0.0200732 to -0.0198952, +0.18 mV |
| Start-up sensor margin (wake) | 0.238115 to 0.238037, -0.08 mV | 0.19728 to 0.197453, +0.17 mV | 0.228185 to 0.227783, -0.40 mV |
| Line regulation (line) | 1.34556 to 0.484167, -0.86 mV/V | 1.78722 to 0.971667, -0.82 mV/V | 0.303611 to 0.161667, -0.14 mV/V |
| Core start-up, worst event (startup) | 204.418 to 204.418, +0.0 us | 173.9 to 204.418, +30.5 us | 173.9 to 173.9, +0.0 us |
| Cs kick residue (startup) | 0.766271 to 0.763529, -2.7 uV | 0.867233 to 0.868292, +1.1 uV | 0.92079 to 0.915854, -4.9 uV |
| Power-down current (powerdown) | 0.236231 to 0.225527, -0.011 nA | 0.148981 to 0.143994, -0.005 nA | 0.578647 to 0.567165, -0.011 nA |
| Lowest summing node at entry (powerdown) | -0.0166483 to -0.0164212, +0.23 mV | -0.0122477 to -0.011742, +0.51 mV | -0.0200759 to -0.0198955, +0.18 mV |
| OUT at code 256 (codes) | 0.59901 to 0.598977, -0.033 mV | 0.60706 to 0.607116, +0.056 mV | 0.593592 to 0.593768, +0.176 mV |
| OUT(0)/OUT(256) (codes) | 0.88776 to 0.887652, -0.00011 | 0.887998 to 0.888022, +0.00002 | 0.887586 to 0.88761, +0.00002 |
| OUT(511)/OUT(256) (codes) | 1.1444 to 1.14427, -0.00013 | 1.14581 to 1.14577, -0.00004 | 1.14422 to 1.14433, +0.00011 |
| Trim range (codes) | 153.986 to 153.972, -0.014 mV | 154.687 to 154.65, -0.037 mV | 153.983 to 154.034, +0.051 mV |
| Trim step (codes) | 0.296611 to 0.296653, +0.04 uV | 0.297514 to 0.297446, -0.07 uV | 0.29671 to 0.29677, +0.06 uV |
| trim_change (codes_change) | 0.0839975 to 0.00705699, -76.9 uV | 0.0118139 to 0.00741334, -4.4 uV | 0.0149091 to 0.00601168, -8.9 uV |

No row changes its verdict. Settled OUT moves by up to 0.21 mV (fast_hot), which is more than the 50 uV agreement that the architecture asks of the deck settings, so the whole-macro decks' settings are still open on that point; it is within the trim's own step of 0.3 mV, and line regulation, a difference of two such levels, moves by up to 0.86 mV/V against a 20 mV/V limit. The trim ratios move by 0.00013 or less, about a tenth of their thinnest margin. The start-up figure moves in whole clock periods (30.5 us), since it reads VCORE once a period.

## Crossings

`make crossings` runs the shortest bench of each block (tc and loop for refgen, ota for the OTA, integrator and CDAC, and phases for phasegen and swdrv) at the crossings of the ranges: ff at 1.62 V and 70 C, ss with its passives low, and ff with its passives high. Slow and cold at low supply is the slow_cold corner itself. The run below (`make crossings JOBS=3`) was made at commit 552707e with refgen extracted, before this build's netlist changes in swdrv, the integrator and the CDAC, and has not been rerun since. Every block worked and every row was met. The tc stretch goal (60 ppm/C) is missed at ss_lowrc, as it is not a bound.

| Bench | ff_lowv_hot | ss_lowrc | ff_highrc |
|---|---|---|---|
| tc (extracted refgen) | 48.7 ppm/C | 62.0 ppm/C | 14.6 ppm/C |
| loop (extracted refgen) | 50.2 degrees | 61.5 degrees | 57.6 degrees |
| ota | 80.4 degrees | 79.4 degrees | 83.1 degrees |
| phases | order 1, latch 1 | order 1, latch 1 | order 1, latch 1 |

## Bench times

CI aims at 30 minutes of wall time on 8 cores and must stay under 45, so this run is 1.8 minutes over the bound. The clean-clone run of 91aabd7 above took 2806 s (46.8 minutes) in all: 26 s to install, build and test, 45.0 minutes for signoff/coeta.toml and 1.3 minutes for signoff/refgen.toml. signoff ran up to eight simulations at once on the eight cores. The table gives each bench's wall time a run in that run, read from its run folder, and its job-minutes.

| Bench | Runs | Length | Wall time a run | Job-minutes |
|---|---|---|---|---|
| trim | 20 | five conversions of 18 periods a sample | 5.8 to 7.7 min | 133.7 |
| wake | 3 | 91 periods | 8.8 to 10.2 min | 28.0 |
| startup | 3 | 129 periods | 10.2 to 11.5 min | 33.1 |
| powerdown | 3 | 126 periods | 9.5 to 11.6 min | 31.3 |
| codes_change | 3 | 109 periods | 9.3 to 11.1 min | 31.2 |
| codes | 3 | 92 periods | 8.9 to 9.5 min | 27.6 |
| line | 3 | 76 periods | 7.0 to 7.4 min | 21.9 |
| tc | 3 |  | 1.1 to 1.7 min | 4.0 |
| phases | 3 |  | 1.0 to 1.2 min | 3.3 |
| ota | 3 |  | 0.7 to 0.8 min | 2.2 |
| loop | 3 |  | 0.2 min | 0.6 |
| noise | 1 |  | under 0.1 min | 0.0 |
| sequencer | 1 |  | under 0.1 min | 0.0 |
| Total | | | | 317 |

The planted fault's reruns of the ota bench are not in the table. The landing CI of 3d1afe5, whose design is that of 552707e, took 6358 s (106 minutes), and a clean-clone run of 552707e had trim samples of 13.5 to 17.9 minutes and whole-macro runs of 23 to 29 minutes. Since then the CDAC and Ci groups are single kit instances, swdrv has a transmission-gate trim latch (777 MOS devices in the macro down to 653), codes_change ends 18 periods sooner and powerdown 24. doc/design_notes.md (CI time) gives where a whole-macro transient spends its time.

## Open items

signoff/pending, which CI prints, lists what is not built yet: the real-number model and its row, the sequencer's bench around the model, the OpenROAD flow and its rows, the logic fault and the model-moving fault. These items are open outside signoff:

- CI took 46.8 minutes, over the 45-minute bound and the 30-minute aim (see Bench times). The powerdown runs at tt and slow_cold started about 31 minutes in and set the end.
- At reltol=1e-4 settled OUT moves by up to 0.21 mV, over the architecture's 50 uV agreement (see Accuracy of the deck settings). The crossings have not been rerun on this build.
- The Cs kick leaves 0.7 mV to 0.9 mV on VCORE at the sampling edge (startup bench, `kick_residue_mv`), against the architecture's budget of 50 uV. Periods 1 to 15 each follow a sample and carry about the same residue, while period 0 follows none. The trim removes the common part, and the accuracy rows and the model carry the rest and its drift over temperature.
- A one-inverter rotation driver on top of this build failed a clean-clone CI run: in two trim samples, the line run at tt and the codes run at slow_cold, OUT sat at the level of another trim code, so a code reached the CDAC wrong. The cause is not traced, and it may lie in the transmission-gate trim latch, which this build keeps (doc/design_notes.md, CI time).
