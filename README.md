# Coeta

Coeta is a MOS-only voltage reference hard macro in SKY130 for the always-on domain of a chip. It gives 0.600 V after a single-point trim on a gate load of up to 1 pF, draws under 4 uA, and returns from power-down with READY at a fixed 33 cycles of its 32.768 kHz clock.

A weak-inversion core adds the PTAT difference of two nfet_01v8 devices at unequal current density, taken across a high-resistance poly resistor, to the Vgs of an output transistor. Its PTAT current comes from 16 matched pfet_01v8 units in a 1:10:5 ratio, which rotate one position every clock cycle (dynamic element matching, DEM), so their mismatch becomes a ripple at the clock rate. A switched-capacitor integrator samples the core once in each of the 16 rotation states, sums the samples on Ci, and hands G times their mean to a hold capacitor that drives OUT. The core is flat in temperature at its own level of about 0.761 V, and G = 16 Cs / Ci = 1600/2021 = 0.792 at mid-code takes that to 0.600 V, less about 3 mV that the summing node's parasitic carries in. Ci includes a 9-bit CDAC of 9.25 fF unit cells, which is the trim. A SystemVerilog sequencer steps the rotation, the integrator's phases and power-down. The core, refgen, is drawn in Magic and every macro bench simulates its extracted layout (Layout). A real-number model in SystemVerilog wraps the RTL sequencer and takes its parameters from block simulations.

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

The figures below come from `.ci/run` on a clean clone of commit 4a4f1d2, started at 07:59 UTC on 2026-12-27, with an empty HOME. It ran `signoff run signoff/refgen.toml` and then `signoff run signoff/coeta.toml` whole; both ended SIGNOFF PASS, with every row met and every planted fault caught, and signoff/pending was empty. The whole run took 5112 s (85.2 minutes) on eight cores, under the 120 minutes that CI allows but over the specification's 45 (Bench times). refgen was simulated as its extracted layout, less its capacitors under 0.1 fF and its shorted dummies (Layout), and every other block as its schematic, with the estimated wire loads of analog/coeta.sp; figures marked as the model's come from the real-number model. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Only SIGNOFF PASS, `signoff`'s last line, is a sign-off.

| Row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Settled OUT at code 256 (wake) | 0.57 V to 0.63 V at tt, 0.545 V to 0.655 V | 0.5990 V | 0.6072 V | 0.5938 V |
| READY after PD release (wake) | 48 cycles or fewer | 33 | 33 | 33 |
| OUT at READY against settled (wake) | 0.5% or less | 0.000005% | 0.017% | 0.005% |
| Supply current of the analog macro, one conversion (wake) | 4 uA or less at tt | 3.07 uA | 2.58 uA | 3.88 uA |
| Ripple at OUT (wake) | 1 mV p-p or less at tt | 0.22 mV | 0.18 mV | 0.33 mV |
| Box TC, mean of 16 states, 0 C to 70 C (tc, extracted refgen) | 150 ppm/C or less (stretch 60) | 25.5 ppm/C | 12.4 ppm/C | 48.7 ppm/C |
| Line regulation, 1.62 V to 1.98 V (line) | 20 mV/V or less | 0.48 mV/V | 1.00 mV/V | 0.17 mV/V |
| Power-down current of the analog macro, CLK running (powerdown deck: powerdown at fast_hot, wake at tt and slow_cold) | 100 nA or less at fast_hot | 0.20 nA | 0.14 nA | 0.51 nA |
| Core start-up, worst event (startup) | 300 us or less | 265.5 us | 265.5 us | 234.9 us |
| Core loop phase margin, worst of 16 states (loop) | 45 degrees or more | 59.5 | 67.9 | 50.2 |
| OTA phase margin, worst of 8 configurations (ota) | 60 degrees or more | 81.9 | 80.2 | 79.8 |
| Model against transistors, settled OUT at 0, 27 and 70 C (model) | 2 mV or less | 0.006 mV | 0.026 mV | 0.007 mV |
| Sequencer bench around the model (sequencer, Icarus) | 0 failures | 0 | | |
| Sequencer outputs unknown after reset (sequencer, Icarus) | 0 | 0 | | |
| Routed sequencer: violations, worst setup and hold slack at slow and fast with a 5% derate (flow) | 0, and no negative slack | 0; 24409.85 ns; 0.107 ns | | |
| 0.1 Hz to 10 Hz noise, estimate from .noise (noise) | 15 uVrms or less, stretch | 28.7 uVrms (missed) | | |

| Start-up event (startup) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 50 us supply ramp, RST_N held, from RST_N's release | 265.5 us | 265.5 us | 234.9 us |
| Supply dip to 0 V, RST_N held, from RST_N's release | 265.5 us | 265.5 us | 234.9 us |
| PD release | 204.4 us | 173.9 us | 173.9 us |
| Core alone, SU and PD low: 1.5 ms ramp, from its end | 43.0 us | 62.0 us | 50.0 us |
| Core alone, SU and PD low: dip to 0 V, from the supply's rise | 167.5 us | 149.5 us | 142.5 us |
| Cs kick residue at the sampling edge | 0.77 mV | 0.92 mV | 0.83 mV |

The times from RST_N's release include the reset synchroniser's two edges.

The trim bench ran 20 fixed-seed mismatch samples at tt, at Gear integration with chgtol=1e-15 and trtol=3. Each is converted at code 256 from an active operating point at 27 C, trimmed by the ratio of Ci, and converted again at 0 C and 70 C. Every sample held its latched code and VZ in each of its three conversions at trtol=3, so none ran again at trtol=1 (Simulator settings). The samples are other draws than those of earlier builds' runs, since the mismatch draws follow the netlist's device order and the benches' refgen has no shorted dummies.

The DEM-off figures come from no conversion of their own; the two that a99685c's bench ran took about 30% of a sample's time. Each conversion samples VCORE once in each of the 16 rotation states, so freezing the rotation moves OUT by 16·Cs/Ci(code) times state 0's VCORE less the mean of the states. The bench solves the 16 states as operating points at 27 C and 70 C in the sample's own session, moves the DEM-on results at 27 C and 70 C by that amount, trims at 27 C by the ratio of Ci and reads the 70 C output at the new code. Against the DEM-off conversions of the 20 samples of a clean-clone CI run of a99685c's benches (2026-12-25), the estimate differed by 0.21 mV or less at 27 C and 70 C; it gave the same trim code in 19 samples and one step higher in sample 20, and moved the DEM-off error at 70 C by 0.034 points or less (the same 32 operating points as the bench's, solved on copies of that run's 20 sample decks with signoff's ngspice settings, 2026-12-26). That comparison was made on a99685c's samples; the table's DEM-off figures come from this estimate in the run above.

| Figure (trim, 20 samples) | Limit | Mean and 3 sigma, worse side | Mean | 3 sigma | Range |
|---|---|---|---|---|---|
| Error at 0 C after trim | within 1.0% | -0.11% | -0.065% | 0.05% | -0.090% to -0.033% |
| Error at 70 C after trim | within 1.0% | 0.31% | 0.250% | 0.06% | 0.214% to 0.284% |
| Untrimmed error at 27 C | reported only | -2.56% | -0.541% | 2.02% | -1.732% to 0.569% |
| Untrimmed error at 27 C, DEM off | reported only | -4.84% | -0.880% | 3.96% | -2.692% to 2.302% |
| Error at 70 C after trim, DEM off | reported only | 0.30% | 0.250% | 0.05% | 0.222% to 0.286% |

| Project row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Ripple at every corner (wake) | 1 mV or less | 0.22 mV | 0.18 mV | 0.33 mV |
| Start-up sensor margin under the Cs kick (wake) | 0.05 V or more | 0.239 V | 0.200 V | 0.228 V |
| Lowest summing node, code 256, from PD release (wake) | -0.2 V or higher | -0.017 V | -0.012 V | -0.020 V |
| Lowest summing node, PD in periods 15 and 17 and RST_N in the hold (powerdown deck: powerdown at fast_hot, wake at tt and slow_cold) | -0.2 V or higher | -0.017 V | -0.012 V | -0.020 V |
| Lowest summing node, first conversion at code 0 (wake, trim-code deck) | -0.2 V or higher | -0.088 V | -0.086 V | -0.091 V |
| Lowest summing node, first conversion at 511 after a change from 0 (wake, trim-code deck) | -0.2 V or higher | -0.052 V | -0.040 V | -0.058 V |
| OUT at code 0 (wake, trim-code deck) | 0.58 V or less | 0.5317 V | 0.5392 V | 0.5271 V |
| OUT at code 511 (wake, trim-code deck) | 0.62 V or more | 0.6854 V | 0.6962 V | 0.6795 V |
| Trim range, scaled to 0.600 V (wake, trim-code deck) | 150 mV or more | 153.9 mV | 155.2 mV | 154.0 mV |
| Trim step at mid-code from the span, scaled to 0.600 V (wake, trim-code deck) | 0.3 mV or less | 0.2966 mV | 0.2982 mV | 0.2967 mV |
| Major carry, OUT(256) - OUT(255) in mean steps (wake, trim-code deck) | 0.5 to 1.5 | 1.015 | 1.001 | 1.008 |
| OUT(0)/OUT(256) (wake, trim-code deck) | 0.889 or less | 0.8877 | 0.8880 | 0.8877 |
| OUT(511)/OUT(256) (wake, trim-code deck) | 1.143 or more | 1.1443 | 1.1466 | 1.1443 |
| TRIM 0 to 511 with READY high, against the same run two conversions earlier (wake, trim-code deck) | 1 mV or less | 0.005 mV | 0.005 mV | 0.006 mV |
| Boundary order and trim latch order (phases) | both 1 | 1, 1 | 1, 1 | 1, 1 |
| Latched-code and VZ errors on stand-in enables (latch) | 0 | 0 | 0 | 0 |
| Model's 512-code transfer, least and largest step over the mean step (model_steps) | 0.5 or more, 1.5 or less | 0.776, 1.289 | 0.776, 1.289 | 0.776, 1.289 |

The first result after a move from code 0 to 511 stood within 0.002% of the second at tt and fast_hot and 0.159% short at slow_cold; the first after 511 to 256 within 0.01%. The latch bench's enable overlap is 0.56 ns, 0.81 ns and 0.44 ns, and its write delay from LAT 5.4 ns, 7.7 ns and 4.3 ns, at tt, slow_cold and fast_hot.

Planted faults, each a patch applied to a copy: refgen_wrong_branch (a B switch strapped to branch A) is caught by LVS in signoff/refgen.toml; ota_zero_resistor (Rz at l = 40) by ota_stability; trim_latch_neighbour_tq (bit 3's latch wired to TQ2) by latched_code; cdac_bit4_units (bit 4 drawn from the 8-unit group), which moves the model's transfer, by model_step_low; trim_single_sample (the trim filter loading on one sample) by sequencer_bench. All five were caught in this run.

| Model bench (model, extracted refgen) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model OUT at 0, 27, 70 C | 0.597157, 0.597549, 0.598974 V | 0.604727, 0.604885, 0.605861 V | 0.589852, 0.590658, 0.592854 V |
| Transistor OUT at 0, 27, 70 C | 0.597151, 0.597544, 0.598975 V | 0.604753, 0.604866, 0.605843 V | 0.589846, 0.590653, 0.592847 V |
| error_mv (row model_agreement, 2 mV or less) | 0.006 mV | 0.026 mV | 0.007 mV |
| OUT's box TC from the three transistor conversions | 43.6 ppm/C | 25.7 ppm/C | 72.6 ppm/C |
| Summing-node term -Cp·VCM/Ci at 0 and 70 C | -4.33, -3.54 mV | -3.78, -3.13 mV | -4.98, -4.06 mV |
| Kick term at 27 C, offset term at 27 C | -1.92 mV, +0.81 mV | -2.93 mV, +0.82 mV | -1.26 mV, +0.82 mV |

At tt the core's 16-state mean drifts 25.5 ppm/C; the summing-node term rises by 0.78 mV over 0 C to 70 C as VCM falls, which adds about 18.6 ppm/C, and the other terms add under 1 ppm/C. The model's long records, on the parameters of this run's tt model bench (`make model-records MODEL_PARAMS=...`, 2026-12-27, model figures): the 512-code transfer steps from 0.263 mV to 0.339 mV scaled to a part trimmed at its code (0.297 mV at 256); OUT over 0 C to 70 C gives 43.4 ppm/C; a thousand power-down and wake cycles gave READY at its count and OUT within its band every time.

| Sequencer, routed by the stock flow (flow) | Value |
|---|---|
| Cells, area | 622 cells, 6019.5 um2 |
| Violations (routing DRC and antenna) | 0 |
| Worst setup slack, slow and fast, 5% derate | 24409.85 ns |
| Worst hold slack, slow and fast, 5% derate | 0.107 ns |
| Current from VDD at 32.768 kHz (tt Liberty) | 0.35 uA |
| Leakage, ff_100C_1v95 Liberty, an upper bound for 70 C | 3.87 uA |

The transistor benches simulate the sequencer as a d_cosim view that draws no current. The VDD pin's active current is therefore the analog macro's 3.07 uA at tt plus the sequencer's 0.35 uA, 3.42 uA in all. In power-down the pin draws the analog macro's 0.51 nA at fast_hot plus the sequencer's leakage, at most 3.87 uA by the kit's 100 C ff Liberty.

Every whole-macro bench reads the trim code latched on B0..B8 and VZ at every conversion, against the code that the sequencer released on TQ0..TQ8, and gives no figure when either is wrong. Each also checks that its own stimulus landed (the holds, READY, the codes, the PD entry periods, each start-up event's final level), so a figure above is one whose run went as planned.

![OUT and READY at wake-up, tt (wake bench, extracted refgen, clean-clone CI run above)](doc/wake_tt.png)

The datasheet, doc/datasheet.md, gives the figures over corners and mismatch for a designer who integrates the macro, with the plots that scripts/plot_datasheet.py draws from the same run.

## Set-up and use

You need the SKY130 kit in $PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen, KLayout, OpenROAD-flow-scripts in $FLOW_HOME, a python3 with its venv module, and `signoff`, the project's sign-off command. Only `signoff`'s last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. The commands below make a venv in build/venv from the first python3 on PATH and install numpy, pytest and matplotlib into it (requirements.txt), so they work on a fresh machine and with an empty HOME. Every target that simulates the macro builds the refgen layout and its extraction first.

| Command | What it does |
|---|---|
| `make wake` | the main job: checks the tools, builds the sequencer and the refgen layout, runs the whole macro from power-down release at tt, prints READY's cycle and OUT, and writes build/wake.png; it sets WAKE_DECKS=wake, so the wake bench leaves out the trim-code deck (benches/codes.sp) that it runs after the wake-up in sign-off |
| `make test` | passes the tests: the measurement code's tests, the model's tests in Icarus, and the sequencer's reset test and self-checking bench around the model |
| `make signoff` | `signoff run signoff/coeta.toml`, every bench at every corner; `signoff run signoff/refgen.toml` signs off the drawn core |
| `make layout`, `make pex`, `make layout-png` | build/gds/refgen.gds from layout/refgen.tcl; build/layout/refgen_pex.spice, the extraction that the macro benches simulate (Layout); and doc/refgen_layout.png with the python that has klayout (KLAYOUT_PYTHON) |
| `make model-records` | the model's long records: the 512-code transfer, OUT over 0 C to 70 C and a thousand power-down and wake cycles (MODEL_PARAMS names a parameter file of a model bench run; without it the model bench runs at tt first) |
| `make sequencer-params` | tests/cases/sequencer_params.txt, the sequencer bench's model parameters, from the model bench at tt |
| `make plot-runs`, `make plots` | the bench runs that the datasheet plots need, and the plots themselves from PLOT_RUNS (which can be a whole sign-off run's folder) |
| `make reference` | the whole-macro benches at the CI settings and at reltol=1e-4, and their differences (REF_BENCHES and REF_CORNERS narrow it) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml) |
| `bash flow/run_flow.sh` | the sequencer through the kit's stock OpenROAD flow on sky130hd, with its slack, violations, current and leakage |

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

VZ and the trim code change only at phasegen's delayed edges. Each is held in a static latch of clocked inverters, whose input and feedback conduct on opposite phases of a local enable pair, so neither edge has a fight, and whose outputs are buffered apart from the storage nodes.

Wake-up counts from the rising edge that samples PD low. The start-up pulse SU is high in cycles 1 and 2, OUT and Ch are precharged towards VCORE through 3.6 MOhm in cycles 2 to 14, Ci is held in reset from cycle 0 to 14, the first conversion runs in cycles 15 to 32, and READY rises at cycle 33. A level-sensing injector also restarts the core after a supply dip or a slow ramp, so neither needs a pulse. Its sensor is fed by a copy of the unit current, so a core whose current has collapsed to zero while the supply is steady and PD is low stays off until a power-down and wake-up, and READY, which is a cycle count, does not show it.

## Blocks

| Block | File | Contents |
|---|---|---|
| refgen | analog/refgen.sp, layout/refgen.tcl | core pair, Rptat and Rout (res_high_po_0p35 segments), output device, 16 units with rotation switches, loop amplifier, start-up, power-down; drawn in Magic |
| biasgen | analog/biasgen.sp | OTA bias, VCM (about 0.32 V, 5.5 pF) and a follower that pulls VCM back after REF returns |
| ota | analog/ota.sp | two-stage Miller OTA, lvt PMOS input pair |
| cdac | analog/cdac.sp | 9-bit binary array of unit MIM cells and their switches |
| integrator | analog/integrator.sp | Cs, fixed part of Ci, sampling, reset, REF, hold, current-limited precharge and clear switches, Ch |
| phasegen | analog/phasegen.sp | non-overlapping phases from CLK, the REF-step latch VZ (clocked inverters on P1R, cleared by CLR) and the power-down order |
| swdrv | analog/swdrv.sp | one long-channel inverter a rotation line (the sequencer drives RA, RB and RC active high), and the nine trim latches, clocked-inverter latches with a local enable pair each and buffered outputs |
| sequencer | rtl/coeta_sequencer.sv, analog/sequencer.sp | the logic, and its d_cosim view for ngspice at the macro's own supply |
| coeta | analog/coeta.sp | the top level, with estimated loads on the wires between blocks |
| model | model/coeta_model.sv | the real-number model around the RTL sequencer, with parameters from block simulations (benches/model.py) |
| flow | flow/ | the stock OpenROAD flow script for the sequencer and its report |

The refgen layout keeps the estimated loads of analog/coeta.sp on VCORE (200 fF) and PGATE (100 fF). They stand for the wires from refgen to biasgen and the integrator, which the extraction of refgen alone does not hold.

## Layout

layout/refgen.tcl places the kit's own device generators in Magic and draws the straps. The 16 units with their switches sit common-centroid in a 4 by 4 array inside a ring of dummy units. The eleven core devices form one common-centroid row with M1 at the centre and dummies at both ends. Rptat and Rout are interleaved from 179 equal segments (w = 0.35 um, l = 10 um) with dummies at the ends. Ports are labelled on metal in the top cell. doc/design_notes.md describes the layout and its failures.

signoff/refgen.toml signs the layout off on Magic's whole extraction. The benches of signoff/coeta.toml simulate build/layout/refgen_pex.spice, which `make pex` writes from the same extraction (`signoff extract`, which keeps the schematic's net names) less its 916 capacitors under 0.1 fF (all but one of them between signal nets, 30 fF of its 3.0 pF) and its 28 shorted dummy devices (scripts/pex_netlist.py). One trim conversion at tt took 167.1 s without the capacitors against 207.6 s with them, with OUT 4.5 uV higher, and 153.5 s without the dummies too (seed 1, five `ngspice -b` runs side by side on copies of a trim folder of 18a6a6b, 2026-12-27). A dummy's four terminals share one net, so it moves no node, but it draws mismatch, and the trim samples are other draws without the dummies.

![refgen layout](doc/refgen_layout.png)

## Simulator settings

Every whole-macro deck takes its settings from benches/macro_settings.inc: `tran` steps of at most 0.2 us, ngspice's default reltol, gmin of 1e-15 S, and Gear integration with chgtol at 1e-15 C. A minimum latch node holds less charge than ngspice's default chgtol of 1e-14 C, so the truncation check did not watch it, and in the clean-clone CI run of 8b9fe19 a trim latch and VZ took their other state within one 2 ns to 7 ns step with every input still. Those four runs, rerun on 8b9fe19 with these settings, kept their code and VZ at every time point and gave their right figures (line at tt 0.499 mV/V against 186.77; doc/design_notes.md, Latches and integration settings). The settings cost about 75% more time points than the trapezoidal rule (wake at tt: 92,058 against 52,267). gmin of 1e-12 S made OUT drift by -37 uV a period at slow_cold (droop bench).

The bound was 0.1 us before commit a99685c. Between the clock edges the bound sets the step, and at 0.2 us the wake deck at tt took 65,252 time points and 15.2 minutes against 74,671 and 22.2 minutes at 0.1 us, both started together on one machine, and moved settled OUT by -4 uV, the ripple by +0.6 uV, the summing node by -1 uV and the sensor margin by -0.12 mV (`WAKE_DECKS=wake signoff sim signoff/coeta.toml wake --corner tt` on two clones of 979b974, one with the bound at 0.2 us, 2026-12-25, refgen extracted). The minutes overstate the saving, since runs side by side on this machine differ in speed by up to a third: the same deck cut to 0.7 ms took 102,012 Newton iterations against 108,158, 6% fewer (doc/design_notes.md, CI time).

The trim bench runs Gear at trtol=3 and chgtol=1e-15, at a 0.2 us bound (benches/trim_settings.inc), and the model bench Gear at trtol=3 and chgtol=1e-15 (benches/model_settings.inc); neither deck has an XSPICE device, so each sets trtol itself. At the trapezoidal rule with chgtol=1e-15 two of the 20 samples in the CI run of f7cd76e lost a latch (B3 rose with code 263 latched in sample 7; VZ rose before the REF step in sample 17). At Gear and trtol=3 all 20 held their codes and VZ in the CI runs of 3ce97f8, 058a474 and f4d4741, but in the run of 335cf60, whose samples are other draws, sample 19's closed VZ latch took its other state in one 77 ns step at 0 C. Replayed at trtol=1, VZ held and OUT moved by 10 uV; at trtol=1 all 20 samples of dbef551's run held. So benches/trim.py runs any conversion whose VZ rose before the REF step or whose latched bits moved again at trtol=1, and stops the sample if they move there too. Both benches stop a sample whose operating-point search ends on a failed route or falls back to a transient start.

The trim bench's two seeds at the reference settings (benches/trim_reference.inc: reltol=1e-4, trtol=1, Gear, chgtol=1e-15, a 0.1 us bound; `TRIM_SETTINGS=benches/trim_reference.inc signoff sim signoff/coeta.toml trim --corner tt --samples 2`, 2026-12-24, design of f7cd76e, which the later commits leave unchanged) against samples 1 and 2 of the CI run of 3ce97f8 (Gear, trtol=3):

| Figure (%) | Seed 1, CI settings | Seed 1, reference | Seed 2, CI settings | Seed 2, reference |
|---|---|---|---|---|
| Untrimmed error at 27 C | -0.9988 | -1.0015 | -0.3274 | -0.3295 |
| Error at 0 C after trim | -0.0724 | -0.0777 | -0.0271 | -0.0296 |
| Error at 70 C after trim | 0.2570 | 0.2528 | 0.2265 | 0.2274 |
| Error at 70 C after trim, DEM off | 0.2723 | 0.2680 | 0.1909 | 0.1916 |
| Trim codes, DEM on and off | 276, 304 | 276, 304 | 263, 250 | 263, 250 |

The settings move an error figure by 0.0054 points (32 uV) or less, under 1% of the accuracy rows' margin of 0.7 points, and no trim code moves. A reference sample took 27 minutes against 10.5 to 13.5 in the CI run.

`make reference` in full (every whole-macro bench at reltol=1e-4 at three corners) has not been run on this build. Its wake deck at fast_hot was compared, on commit a10cdfc before the trim-code deck joined the wake bench (`signoff sim signoff/coeta.toml wake --corner fast_hot` against `signoff sim sweeps/reference.toml wake --corner fast_hot`, 2026-12-25, refgen extracted):

| Figure, wake at fast_hot | CI settings | reltol=1e-4 | Difference |
|---|---|---|---|
| Settled OUT | 0.593782 V | 0.593774 V | -8 uV |
| OUT at READY against settled | 0.00433% | 0.00448% | +0.00015 points |
| Ripple | 0.3277 mV | 0.3289 mV | +1.1 uV |
| Lowest summing node | -20.18 mV | -19.88 mV | +0.29 mV |
| Start-up sensor margin | 228.45 mV | 227.89 mV | -0.56 mV |
| Current | 3.87893 uA | 3.87898 uA | +0.05 nA |
| READY | 33 cycles | 33 cycles | 0 |

Settled OUT and the ripple agree within the architecture's 50 uV, and the summing node and the sensor margin within a tenth of their rows' margins (18 mV and 17.8 mV). The reference run took 40 minutes against 15 at the CI settings, side by side. The reference run kept the 0.1 us bound of that commit. At the 0.2 us bound, the clean-clone CI run of a99685c gave wake at fast_hot settled OUT 0.593775 V (1 uV above the reference), ripple 0.3298 mV (+0.9 uV), the summing node -20.18 mV and the sensor margin 228.45 mV, within the same bounds of that reference. On the build of 91aabd7, with the trapezoidal rule, the reference moved settled OUT by up to 0.21 mV (fast_hot) and changed no verdict.

## Crossings

`make crossings` runs the shortest bench of each block at the crossings of the ranges: ff at 1.62 V and 70 C (ff_lowv_hot), ss with its passives low (ss_lowrc), and ff with its passives high (ff_highrc). Slow and cold at low supply is the slow_cold corner itself. phases and latch ran on this build's phasegen and swdrv (`make crossings CROSS_BENCHES="phases latch" JOBS=4`, 2026-12-24, schematic); tc, loop and ota come from commit 552707e, with refgen extracted, and have not been rerun since the CDAC and Ci groups became single kit instances, which the ota bench holds.

| Bench | ff_lowv_hot | ss_lowrc | ff_highrc |
|---|---|---|---|
| phases (this build) | order 1, latch 1 | order 1, latch 1 | order 1, latch 1 |
| latch (this build) | 0 code errors, overlap 0.68 ns | 0 code errors, overlap 0.81 ns | 0 code errors, overlap 0.44 ns |
| tc (552707e, extracted refgen) | 48.7 ppm/C | 62.0 ppm/C | 14.6 ppm/C |
| loop (552707e, extracted refgen) | 50.2 degrees | 61.5 degrees | 57.6 degrees |
| ota (552707e) | 80.4 degrees | 79.4 degrees | 83.1 degrees |

Every block worked and every row was met. The tc stretch goal (60 ppm/C) is missed at ss_lowrc; it is not a bound.

## Bench times

CI aims at 30 minutes of wall time on 8 cores and must stay under 45; it does not. The clean-clone run of 4a4f1d2 (started 07:59 UTC on 2026-12-27) took 5112 s (85.2 minutes): 34 s to install, build and test, 98 s for signoff/refgen.toml, 75.3 minutes for the specification rows of signoff/coeta.toml and 7.7 minutes for its planted faults' reruns. That is under the 120 minutes that CI allows. A clean-clone run of 23cadf6, whose later commits change only documents and the bench scripts' deck launcher, started at 09:35 UTC the same day, took 5308 s (88.5 minutes), ended SIGNOFF PASS on both configurations and printed every figure exactly as the run of 4a4f1d2. The table gives each run's wall time, read from its run folder by `python3 scripts/bench_times.py`, and its job-minutes, beside those of the clean-clone run of dbef551 (started 02:17 UTC the same day, 151.4 minutes). dbef551 simulated Magic's whole extraction of refgen and ran the trim deck at trtol=1; the other decks are the same. Nothing else heavy ran on the machine during either run, and its other load is unknown.

| Bench | Runs | Length | Wall time a run | Job-minutes | Job-minutes, dbef551 |
|---|---|---|---|---|---|
| wake: wake-up, trim-code and, at tt and slow_cold, entry decks side by side | 3 | 73, 182 and 126 periods | 46.8 to 50.0 min (wake-up deck 25.7 to 27.0, trim-code deck 46.8 to 50.0, entry deck 37.5 and 37.9) | 146.6 | 261.0 |
| trim (Gear, chgtol=1e-15, trtol=3) | 20 | three conversions and 32 operating points a sample | 6.9 to 15.9 min (ngspice CPU 6.9 to 9.6) | 229.3 | 486.0 (trtol=1) |
| powerdown | 1 | 126 periods | 29.1 min | 29.1 | 48.3 |
| startup: macro and core alone side by side | 3 | 72 periods | 18.4 to 19.3 min | 56.6 | 103.8 |
| line | 3 | 76 periods | 17.3 to 18.5 min | 53.8 | 86.9 |
| model: block runs beside three macro conversions | 3 | | 8.2 to 10.8 min | 28.0 | 53.3 |
| latch | 3 | 27 periods on stand-ins | 3.9 to 4.4 min | 12.4 | 16.7 |
| phases | 3 | | 1.9 to 2.4 min | 6.4 | 9.5 |
| tc | 3 | | 1.9 to 2.0 min | 5.8 | 12.8 |
| flow | 1 | stock OpenROAD flow | 3.9 min | 3.9 | 5.0 |
| ota | 3 | | 0.6 to 0.7 min | 2.0 | 3.2 |
| loop, model_steps, noise, sequencer | 3, 3, 1, 1 | | under 0.5 min | 1.6 | 2.0 |
| Total | | | | 576 | 1089 |

Part of the saving is the machine's: latch and phases, which simulate no refgen and did not change, took 26% and 33% fewer job-minutes than in dbef551's run, and refgen's signoff run took 98 s against 113 s. Against runs side by side on one machine, the thinned extraction took about a fifth off a trim conversion and 15% off the wake deck at tt cut to 0.25 ms (Layout), and trtol=3 about a seventh off a trim conversion. The specification rows ended 77 minutes into the run with the powerdown bench at fast_hot, which starts after every trim sample in row order.

The whole-macro benches run Gear at chgtol=1e-15 and trtol=1; trtol=3 took a third off their time points but let VZ jump in wake at slow_cold, trtol=7 in the trim bench moved its error figures by up to 0.055 points, and no chgtol between 1e-15 and the default was shown latch-safe. Device bypass took 19% off a wake run cut to its first conversion but moved the first held OUT by 0.30 mV, and a 0.5 us bound took 1% off. Device evaluation is most of the time; the macro has 610 MOS devices, and a settled period at tt takes about 916 time points, most of them after the clock's and phasegen's edges (doc/design_notes.md, CI time, Cheaper settings tried and Where a whole-macro time point goes).

## Open items

signoff/pending is empty: every row and part of the specification is built, and the clean-clone CI runs of 3ce97f8, 058a474, f4d4741, a99685c, fac4a81, dbef551 and 4a4f1d2 ended SIGNOFF PASS on both configurations. These items are open outside signoff:

- CI time. The clean-clone CI run of 4a4f1d2 (07:59 UTC on 2026-12-27) took 85.2 minutes and 576 job-minutes, under the 120 minutes that CI allows but over the 45-minute bound and the 30-minute aim. The run of dbef551 the same morning, with Magic's whole extraction of refgen and the trim deck at trtol=1, took 151.4 minutes and 1,089 job-minutes, and earlier builds took 107.9 to 204.5 minutes. The machine's speed changes from day to day, and the run is bound by its total work (Bench times). Most of it is the trim bench (229 job-minutes) and the whole-macro decks. No setting cheaper than Gear at chgtol=1e-15 and trtol=1 has been shown latch-safe in the whole-macro decks; the trim deck runs at trtol=3 and reruns a conversion whose latches moved.
- `make reference` has been run for the wake deck at fast_hot only, on a10cdfc at the old 0.1 us bound (settled OUT within 8 uV; this build's CI figure at 0.2 us is within 1 uV of that reference, Simulator settings), and for the trim bench's two seeds; line, startup, powerdown, the trim-code deck and the other corners have not been compared at reltol=1e-4.
- The Cs kick leaves 0.8 mV to 0.9 mV on VCORE at the sampling edge against the end of phase 2 (startup bench, `kick_residue_mv`), and VCORE stands 1.6 mV to 3.7 mV below its static level at the sampling edges (model bench), against the architecture's budget of 50 uV. Periods 1 to 15 each follow a sample and carry about the same residue, while period 0 follows none. The trim removes the common part, and the model carries the rest as its kick term.
- The sequencer draws about 0.35 uA at typical (flow power report) against the budget's 0.1 uA, and the kit's ff_100C_1v95 Liberty puts its leakage at up to 3.87 uA, many times the analog macro's power-down current. The power-down row is the analog macro's, as the specification words it; the VDD pin's total in power-down is dominated by the sequencer. Fewer flip-flops (48 of 118 register the rotation lines) and a real minimum input delay in the SDC would lower both.
- OUT drifts more than the core: 43.6, 25.8 and 72.6 ppm/C at tt, slow_cold and fast_hot against 25.5, 12.4 and 48.7 ppm/C for the core (model bench), because the summing node's share of VCM falls with VCM. The stretch row of 60 ppm/C is judged on the core's 16-state mean.
- The noise stretch row is missed, 28.7 uVrms against 15 (an estimate from .noise); the unit PMOS need about four times their gate area.
- The model's integrator terms (Cp, the kick and the switch charge) come from a block run of the integrator path on the core frozen in state 0, so its agreement with the macro, tens of microvolts, checks the rotation, the sequencing and the core's 16-state model rather than the integrator's physics on their own.
- The latch bench's enable overlap is 0.81 ns at slow_cold against the 1 ns bound, with no mismatch run.
- A supply step reaches the held OUT until the next refresh: in the line bench's waveforms (CI run of f7cd76e, extracted refgen) the 0.36 V step moved OUT by 80 mV to 100 mV at the three corners through the 1 pF PMOS gate load, which couples OUT to VDD, for up to one conversion (549 us). The line regulation figure is read after the next hold and does not show it.
- Only refgen is drawn; every other block is a schematic with estimated wire loads. The crossings of tc, loop and ota have not been rerun on this build.
