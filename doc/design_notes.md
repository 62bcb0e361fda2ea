# Design notes

Each note is a failure met while Coeta was built: what failed, its cause, its fix, and the run that shows the fix. Unless a note says otherwise, a run is `signoff sim signoff/coeta.toml BENCH --corner CORNER` on the netlists of its day, with refgen extracted once it was drawn and every other block schematic.

## Core (refgen)

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| ngspice stopped at ss with "Pclm is not positive" for the unit PMOS | The kit's narrow long bin (W under 0.55 um with L of 8 um or more, and pfet_01v8 of W = 1 with L above 6) has a negative pclm at ss | Units are 1.5/12; narrow devices stay at L of 7.9 um or less | tc and loop at slow_cold |
| Devices above L = 20 um found no model | The models have no bin above 20 um | Long devices are series devices | tc at every corner |
| The loop broken at the amplifier input gave an unstable open loop | A second path through VG and the other input stayed closed | Broken at the amplifier output, across one resistor segment (Tian's method) | loop |
| The first phase-margin script had the wrong sign | The current-injection ratio was inverted | +i_r/i_f with current injected on the PGATE side | tests/test_loopgain.py |
| Core loop phase margin 48 degrees at tt | The amplifier's tail was too strong for its Cc | Tail halved (W = 0.6 um) | loop: 59.5, 67.8 and 50.1 degrees at tt, slow_cold and fast_hot (extracted) |
| The first start-up sensor injected current in normal operation at ff | Its threshold tracked absolute Vth | It compares a 0.42/16 copy of the unit current with a small M6 replica driven from VCORE | wake, `sensor_margin_v` at three corners |
| PD release took 241 us to settle | DA rose to 1.6 V in power-down, and the amplifier slewed it back at 6 mV/us | lvt diode clamp from DA to VG | startup |
| PD release took 311 us at tt in the whole macro | SU held PGATE low for two whole cycles and drove VCORE to 1.7 V | SU acts only through the start-up sensor | startup |
| PD release took 342 us at slow_cold | A plain precharge switch pulled VCORE to 0.06 V; the injector and SU drove DA into its clamp | Current-limited precharge (Integrator) | startup at slow_cold |
| core_startup missed on the merged design (387 us after the ramp at tt, no settling at slow_cold) | VCORE read at the sampling edge carried 1.1 mV to 1.5 mV of Cs kick in sampling periods, through 35 fF to the branch A drain in the extracted refgen | VCORE on the outer track of each channel (Layout); the core read at the end of phase 2, the residue printed apart (`kick_residue_mv`) | startup, clean-clone CI of 91aabd7: 204 us worst, residue 0.77 mV to 0.92 mV |
| LVS could not match the resistor segments | Magic draws and extracts a 0.35 um body as res_high_po_0p35, which netgen keeps apart from res_high_po | Rptat, Rout and the amplifier segment are res_high_po_0p35 segments of l = 10 um in the schematic | refgen.toml lvs |
| The tc, loop and noise benches loaded PGATE with two gates standing in for biasgen | They predated biasgen | They instantiate biasgen through a 0 V sense source, with analog/coeta.sp's wire loads | loop at three corners |
| The noise stretch row is missed, 28.7 uVrms against 15 | Flicker noise of the unit PMOS, 35 uV at VCORE | Open: the units need about four times their gate area, which moves the loop compensation | noise at tt (an estimate from .noise) |

## Layout

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| 120 via2 and 720 metal2 spacing errors in both decks | Each dummy switch dropped gate and source to VDD 0.395 um apart, with two via2s on one track | Pins of one net closer than 0.6 um on a track share one long via2 | refgen.toml drc |
| Metal3 area errors at the top-plate pins | The via stack's metal3 was 0.42 by 0.33 um, under the 0.24 um2 minimum | 0.52 by 0.52 um pad | refgen.toml drc |
| VCORE coupled 17.8 fF to SC_N15 and 65 fF to PGATE, and the loop margin fell to 48.7 degrees at fast_hot | Spines in port order ran the core's nets beside the rotation lines | Spines ordered to shield the core, rails first on each track group | loop at fast_hot, 51.3 degrees |
| The Cs kick moved DA by 11 mV and left VCORE 1.1 mV low at the sampling edge | VCORE ran beside DA in the unit-array channels (35 fF) | VCORE on the outer track of its group, rails next: under 2 fF to DA, 4.2 fF to PGATE | refgen.toml SIGNOFF PASS, tc 25.5, 12.4 and 48.7 ppm/C |
| Magic's interactive DRC flags the abutted rings of a unit row | Neighbours' generator rings overlap exactly | None: sign-off runs Magic's rules on the flattened GDS, which is clean | refgen.toml drc |

The extracted tc is about 4.5 ppm/C lower than the schematic's at every corner. Splitting M1 and M2 into two fingers, as drawn, accounts for 1 ppm/C of it; the rest is not traced.

## Bias and OTA

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| A pfet_01v8 input pair left no tail headroom at 1.62 V | Its Vsg is 1.0 V to 1.1 V at 50 nA to 100 nA | pfet_01v8_lvt pair with its body at VDD | ota at slow_cold |
| Every configuration settled with OTAOUT at VDD | INN and INP swapped on the mirror | INN on the diode side | ota |
| OTA gain 70.4 dB at tt | L = 2 for the pair and load | L = 4 | ota, 75.2 dB to 75.4 dB in reset |
| Phase margin 58.6 degrees at fast_hot | The zero sat too high | 1.9 pF and 400 kOhm | ota, 79.8 degrees or more at every corner |
| OUT at code 511 was 2% below the capacitor ratio at slow_cold | The trim latch moved 511 cells from OTAOUT to REF just before the reset, and the OTA, slewing at 0.08 V/us, left SUM 45 mV above REF at its end | Tail 300 nA, output stage 550 nA (the same 0.9 uA), slew 0.16 V/us; later the latch moved inside the reset (Logic) | codes at slow_cold |
| VCM stood 49 mV low at the end of a reset at code 511, slow_cold | REF's return takes up to 1.8 pC from VCM, and the VCM diode sources only 200 nA | Follower from a replica pair pulls VCM up as it dips | codes at slow_cold |
| The ota bench measured its own stand-in network | It predated analog/integrator.sp and analog/cdac.sp | It instantiates both, with biasgen, the core and the 1 pF gate load | ota at three corners |

## Logic, phases and drivers

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| d_cosim hung at the first time step | ngspice's Icarus link carries one 32-bit word a port | Three output ports of 32 bits or less | every whole-macro bench |
| A long starved stack gave almost no delay | Its channel charge dumped into the output | Four 0.42/7.9 devices with the switch at the output end and a 190 fF MIM load | phases |
| Slow edges drew crowbar current | Ordinary inverters read slow nodes | Each slow node feeds a starved stage or an L = 4 um reader | phases, supply current |
| Ci was never reset | The reset complement was named RST_N, which ngspice joined to the pin RST_N | Phase nets CIRST and CIRST_N | wake |
| The first result after wake-up was 3.1% high at tt | The OTA leaves power-down saturated and needs about 20 us | Ci held in reset from cycle 0 to 14 | wake, `error_pct` |
| OUT overshot by 0.86 mV at the hold and the ripple was 1.64 mV at slow_cold | The hold closed 14.4 us after the REF step with OTAOUT 1.13 mV away | 18-period conversion, REF at VSS through periods 16 and 17 | wake at slow_cold, ripple 0.19 mV |
| PD for one period left SUM at -0.26 V through power-down; from the hold it would reach -0.53 V | Nothing emptied Ci at entry | A clearing period, Ci reset closed in power-down, OTA cut later by PDD | powerdown |
| SUM fell to -0.187 V at code 511 at fast_hot | The trim latch opened at 2d, before the Ci reset at 3d, moving 511 cells from held OTAOUT to REF with Ci charged | The latch opens at 4d, inside the reset | codes at fast_hot, -0.057 V |
| An entry by RST_N cut the OTA 278 ns after the reset closed at fast_hot, under the 0.4 us the reset needs | PDD followed PD through one ramp delay | Two ramp delays, 529 ns at fast_hot | phases; powerdown, -0.020 V |
| The logic drove 1.8 V into a 1.62 V or 1.98 V macro in the line bench, and drove its lines through a supply dip | The d_cosim bridges swung to the corner's fixed vdd | Bridge levels follow the VDD node (analog/sequencer.sp); supply events with RST_N held | line at fast_hot: 0.11 mV/V against 0.30 mV/V with fixed levels |
| One inverter a rotation line failed four rows in the clean-clone CI of 8b9fe19 (trim samples 11 and 16, line at tt 186.8 mV/V, codes at slow_cold ratio 0.9152) | Numerical: the trapezoidal rule's ringing flipped a trim latch (B8 in line at tt) and VZ (codes at slow_cold) with inputs idle | Reverted; latches rebuilt, Gear in every whole-macro deck, every bench checks the latched code and VZ | Latches and integration settings |

## Integrator and benches

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| The trim range spanned 127 mV to 140 mV | Cs 110 with 1978 fixed Ci units gives about 0.183 VCORE; the first result at 511 lost 2% | Cs 100 units, fixed Ci 1766 units (Ci(mid) 2021) | codes, 154 mV at every corner |
| OUT fell 39 uV a period at fast_hot and the ripple reached 1.00 mV | A single 0.42/0.3 clear switch leaked about 4 pA at ff, 70 C | Two 0.42/4 NMOS in series | droop at fast_hot, -3.5 uV a period |
| OUT drifted -37 uV a period at slow_cold | ngspice's gmin of 1e-12 S across every junction, not leakage (same drift at reltol=1e-4 and 20 ns in the droop bench) | gmin=1e-15 in benches/macro_settings.inc and benches/trim_settings.inc | wake at slow_cold, -0.053 uV a period |
| The precharge pulled VCORE to 0.06 V at cycle 2 | A plain switch tied 3.2 pF at 0 V to VCORE | 3.6 MOhm res_high_po string (tau about 12 us) | startup, VCORE dips to 0.62 V |
| wrdata wrote no column for `-i(vrepd)` | A leading minus is not read as a vector | `let inj = -i(vrepd)` first | wake |
| signoff refused the integrator using the CDAC's unit-cell groups | Each block's file must stand alone | The integrator has its own groups | every run |
| measure/trimcode.py read one cell for each grouped kit instance | It read no m | It counts m cells, failing a group whose mult differs | tests/test_trimcode.py |
| The trim bench's stand-in drove its enables without their 2 kOhm | Source nodes named like the ports (rst_en, RST_EN), which ngspice joins | Source nodes named drive_* | trim |
| The trim bench's first conversion was 16 mV high | The operating point left the OTA saturated | The deck starts CLK high, so the operating point lies in period 0, Ci in reset | trim |
| trim_change read the ripple as well as the code change | A plain peak-to-peak over a hold and a droop | OUT minus OUT two conversions earlier, cancelling the ripple | tests/test_trimchange.py |
| The trim deck ran at trtol=7 and moved OUT by 2.2 mV | It has no XSPICE device | trtol=3 (seeds 1 and 3 at tt within 0.027 points of trtol=1), and a conversion whose latches moved again at trtol=1 (CI time) | trim |
| Trim samples 2 and 15 stopped on a VZ flip with its inputs idle (clean-clone CI of e44ee95) | The trapezoidal rule at 0.2 us left point-to-point ringing on the SR latch | Gear in benches/trim_settings.inc | trim, 20 samples in the clean-clone CI of 91aabd7 |
| A merged codes and codes_change deck read OUT(511)/OUT(256) as 1.1416 at slow_cold, under 1.143 | Its 511 result was the first after a move from 0, 3.1 mV low, the trim latch still opening before the reset | 511 read from a second conversion; the first checked against the level codes 0 and 256 predict | codes at three corners |
| The line, startup, powerdown and codes_change figures passed when their stimulus missed (a missed conversion read 0.005 mV/V, a core stuck at 0.70 V passed) | No bench checked its stimulus | measure.line, .startup, .powerdown and .codes check the holds, READY, codes, entry periods and final levels, and print no figure otherwise | tests/test_line.py, test_startup.py, test_powerdown.py, test_codes.py |
| The trim bench went on after a transient operating point or a failed gmin or source stepping | Its log was searched only for errors | measure/trimrun.py stops the sample | tests/test_trimrun.py |
| The solver check stopped trim sample 1 at tt: dynamic gmin stepping failed, then true gmin stepping converged | It stopped on any failed route | A sample stops only where the search ends on a failed route or a transient start; the model bench likewise | tests/test_trimrun.py, tests/test_model.py |
| The start-up bench's latch check found VZ high at t = 0 | The operating point has the sequencer's outputs undefined | The check starts at RST_N's first release | startup at three corners |
| Trim samples 7 and 17 stopped in the clean-clone CI of f7cd76e: B3 rose with code 263 latched, and VZ rose before the REF step | The trapezoidal rule at chgtol=1e-15, taken for speed, still let latches jump | Gear at chgtol=1e-15; both samples, rerun alone from that run's headers, held their codes and VZ | `python3 benches/trim.py` on samples 7 and 17, 2026-12-24 |
| The carry read 1.29 mean steps at slow_cold in the merged codes deck, 0.21 from the row's bound | Its 256 result was the first after a move from 511; two conversions at one code differ by up to about 70 uV | 256 read from its second conversion: 0.97 at slow_cold, 1.00 to 1.01 in the CI run | codes at three corners |
| The noise bench wrote a spectrum of one point | `noise ... 161` asked for summaries every 161 points, and the plot held only the first | Summary count dropped; integrated figure unchanged (28.679 uVrms at tt) | noise at tt |
| A supply step moved the held OUT by 80 mV to 100 mV until the next hold (line bench, three corners, CI run of f7cd76e) | The bench's 1 pF PMOS gate load couples the held OUT to VDD | Open: the line figure, read after the next hold, is unaffected; a held OUT carries the step up to one conversion (549 us) | line |
| The planted trim_single_sample fault counted as a crash, not a catch, in the same run | The sequencer command exited 1 after printing failures = 40 | With --figure, run_reset.sh and run_sequencer.sh exit 0 after their figure, so signoff judges it | the patched copy gives failures = 40 and exits 0 |

## CI time

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| CI took 76 minutes (clean-clone CI of e44ee95) | trim (20 samples of six conversions) and codes with codes_change took 400 of 500 job-minutes | trim drops the DEM-off 0 C conversion and runs at trtol=3; line reads 1.62 V one conversion earlier | clean-clone CI |
| CI took 106 minutes (landing CI of 3d1afe5) | Device evaluation: swdrv's idle logic (406 of 777 MOS devices) and 2400 single MIM cells at every time point | CDAC and Ci groups as single kit instances, a transmission-gate trim latch, shorter codes_change and powerdown | clean-clone CI of 91aabd7, 46.8 minutes |
| CI took 107 minutes (landing CI of bc900ca), over the 45-minute bound | trim at Gear, chgtol=1e-15: 10.4 to 13.5 CPU-minutes a sample, 243 of 694 job-minutes in the clean-clone CI of 3ce97f8 | wake ends one conversion earlier (73.2 periods). Open: 3ce97f8 took 107.9 minutes, codes starting 62 minutes in | clean-clone CI of 3ce97f8 |
| trtol=3 in the whole-macro decks (`set xtrtol=3`), 0.2 us bound: wake at tt took 75,033 time points against 119,864, OUT moved 20 uV; at slow_cold VZ's storage node fell from 1.62 V to 0.12 V in one 6 ns step (period 23) with P1R, CLR and VCMZ_EN low | The latch jump of 8b9fe19, not a restart after a failed Newton step (`itl4=100` gave the same jump); trtol=1 kept VZ low | Not used. trtol=7 stopped at 0.85 ms on 'time reversal' from the Icarus link | `signoff sim` of wake at slow_cold, 25 periods, refgen extracted, 2026-12-24 |
| trtol=7 in the trim bench took 23% off a sample (10.5 against 13.6 CPU-minutes) | A looser truncation check after each clock edge, where most time points lie | Not used: the error figures of samples 1 and 2 moved by up to 0.055 points (sample 2's trim one code off), over the 50 uV agreement | `signoff sim signoff/coeta.toml trim --corner tt --samples 2`, TRIM_SETTINGS at trtol=7, 2026-12-24 |
| Device bypass (`.option bypass=1`) took 30% off a wake run but moved VCORE at the end of phase 2 by up to 0.87 mV | Bypassed devices keep stale currents through the core's slow settling | Not used | wake cut to 0.6 ms at tt |
| All runs of 3ce97f8's CI but latch, phases and droop ran ngspice on two threads, sixteen on eight cores | The OpenMP build uses two unless num_threads is set; the second spins | `set num_threads=1` in every deck and the trim and model benches' sessions | wake at tt to 0.25 ms: 62.5 s CPU, 63.5 s wall against 118.6 s and 64.9 s, same 8,004 points |
| CI took 127.9 to 204.5 minutes, SIGNOFF PASS (clean-clone runs of 058a474 to dbef551, 2026-12-24 to 27); the landing runs of these builds passed in 92 minutes or timed out at 120 | The machine's speed: unchanged benches took 13% to 64% more job-minutes between runs, which are bound by their total work | refgen's extraction and the trim rerun (below) | CI of 4a4f1d2: 85.2 minutes, 576 job-minutes |
| codes started 72 minutes into the run of 058a474 and ended the bench runs 45 minutes later | signoff starts runs in row order | benches/wake.py runs the trim-code deck in the wake worker, which holds the first row | clean-clone CI of f4d4741: every figure as in 058a474 |
| Powerdown at tt and slow_cold started 105 minutes into the run of f4d4741 and ended it | Only a project row asks for them | benches/wake.py runs benches/powerdown.sp beside its decks at tt and slow_cold (row powerdown_entry_sum_wake); the powerdown bench keeps fast_hot (powerdown_entry_sum) | clean-clone CI of a99685c |
| At the 0.1 us bound about 29% of a settled period's accepted points lay between the clock edges (wake at tt, f4d4741: 275 of 945) | The bound, not the truncation error, sets the step there | 0.2 us bound in benches/macro_settings.inc: OUT moved -4 uV in wake at tt; cut to 0.7 ms it took 6% fewer Newton iterations (102,012 against 108,158) | two clones of 979b974 side by side, 2026-12-25, refgen extracted |
| Trim sample 1's conversion at 27 C took 242 s in f4d4741's CI run and 84 s alone | Eight copies took 158 s to 200 s each; on 2026-12-26, 278 s alone and 314 s to 323 s as eight: the machine's speed sets most of a run's time | None | `ngspice -b` copies of that deck |
| The trim bench's two DEM-off conversions took about 30% of a sample | They ran only for the reported DEM-off row | 16 rotation states solved as operating points (README, Results) | 20 samples of a CI run of a99685c's benches against its DEM-off conversions: 0.21 mV or less, one code a step off, 2026-12-26 |
| The wake worker was the longest job, 136 minutes (CI of a1eec14's benches) | Its wake-up and trim-code decks ran in turn; the entry deck's time was read at collection | benches/wake.py starts every deck at once and finishes each as it ends | CI of fac4a81: worker 92 minutes, values unchanged; the run, 156.0 minutes, is bound by its total work |
| A first static DEM-off estimate of sample 1 missed by 9.3 mV | ngspice ran without signoff's `.spiceinit` (`set ngbehavior=hsa`), and the same deck then gives other core voltages | SPICE_USERINIT_DIR names a folder with that line; the miss fell to 4 uV | sample 1 of a CI run of a99685c's benches, 2026-12-26 |
| phases and latch at slow_cold timed out (a CI run of 2026-12-26) | Eight runs on a slow machine; elsewhere phases took 4.8 of 5 minutes, latch 9.8 of 10 | `patience = 2` | both rerun at slow_cold: about 4 and 9 minutes, flags 1, no code errors |
| Each time point evaluated 734 MOS devices, and the startup deck solved a second refgen at every edge of the macro | Two inverters a rotation line only kept the sequencer's active-low polarity; the core alone shared the macro's deck | Active-high RA, RB and RC with one sd_rot a line (NMOS at L = 2 um for the switch order: at tt a unit's closing gate falls through 0.5 V 0.4 ns to 2.2 ns after its opening gate rises through it, though they overlap by up to 2 ns at VDD/2), and the core alone as a deck of its own (benches/startup.py) | wake to 1.16 ms beside the old netlist: 11% to 17% less time, first held OUT within 3 uV; wake at tt to 0.4 ms on dbef551, 27 line changes, 2026-12-27; CI of 335cf60: 112.2 minutes |
| Trim sample 19 in the CI of 335cf60, 0 C: the closed VZ latch took its other state in one 77 ns step at 122.3 us, P1R, VCMZ_EN and CLR low | The trim deck ran at trtol=3 | benches/trim.py runs such a conversion again at trtol=1, where the replay held VZ (OUT 10 uV off, 17% more time) | tests/test_trim_bench.py; CI of 4a4f1d2: all 60 conversions held at trtol=3 |
| A trim conversion at tt took 207.6 s (seed 1, five runs side by side) | 916 extracted capacitors under 0.1 fF (30 fF of refgen's 3.0 pF) and 28 shorted dummies cost load time at every point | coeta's benches take build/layout/refgen_pex.spice (scripts/pex_netlist.py): 167.1 s without the capacitors (OUT +4.5 uV), 153.5 s without both; wake at tt to 0.25 ms 15% less | `ngspice -b` on copies of 18a6a6b's trim and wake folders, 2026-12-27; CI of 4a4f1d2 |
| refgen_wrong_branch's build failed in the first CI of 3f36876 | `make layout` ran `signoff extract`, which refuses the faulty layout before LVS does | The extraction is a target of its own, `make pex` | CI of 4a4f1d2 |
| The model bench's block runs and macro conversions ran in turn, 18.4 to 19.7 minutes a corner | One session after the other | The macro conversions run beside the block runs | `signoff sim` of model at tt, 2026-12-27: 13 minutes, every figure as in 335cf60's CI |

## Sequencer flow

`bash flow/run_flow.sh` runs rtl/coeta_sequencer.sv through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk, flow/constraint.sdc, flow/report.tcl), repairing and timing sky130_fd_sc_hd__ss_100C_1v60 (slow) and sky130_fd_sc_hd__ff_n40C_1v95 (fast) at 32.768 kHz with a 5% derate, early and late. The SDC sets RST_N false, as it reaches only the reset synchroniser's asynchronous clears; other inputs have zero minimum input delay. The clock tree uses clkbuf_2 and clkbuf_4: the flow's clkbuf_16 tree drew 0.40 uA at typical. Routed layout in dbef551's clean-clone CI run (2026-12-27):

| Figure | Value | Source |
|---|---|---|
| Routing DRC and antenna violations | 0 | detailed router's report, check_antennas |
| Worst setup slack | 24409.85 ns (slow), 24412.71 ns (fast) | report_checks on the routed netlist with its SPEF |
| Worst hold slack | 0.5551 ns (slow), 0.1066 ns (fast) | same |
| Standard cells | 622, taps included, fill excluded | flow metrics |
| Cell area | 6019.5 um2 on a die of 11823.3 um2 | flow metrics |
| Current from VDD at 32.768 kHz | 0.35 uA (internal 231 nW, switching 85 nW, leakage 312 nW) | report_power at sky130_fd_sc_hd__tt_025C_1v80, 0.1 transitions a clock period on every input |
| Leakage at ff | 3.87 uA | cell_leakage_power of sky130_fd_sc_hd__ff_100C_1v95 summed over the 1516 placed cells |

The leakage at ff is an upper bound for 70 C, since the kit's hottest ff view is at 100 C. Add it, with the current above, to the analog macro's figures for the VDD pin's total.

### The sequencer misses its current budget

The budget allows 0.1 uA at typical; the routed design draws 0.35 uA, mostly the 118 flip-flops: clock pins and tree take 0.24 uW of internal power, and they leak 0.32 uW at tt. At ff and 100 C they leak 4.4 uW of 7.6 uW, and 98 hold-repair delay cells on the inputs, there because the SDC gives them no minimum delay, add 1.4 uW. Open: fewer flip-flops (48 of 118 register the rotation lines) and a real minimum input delay would lower it.

### Sequencer bench

tests/rtl/sequencer_tb.sv runs the model around the RTL with tests/cases/sequencer_params.txt (`make sequencer-params`). It checks each phase and READY's cycle under PD (held and as one-period pulses) at every cycle of a wake-up and two conversions, RST_N pulses at every cycle of a wake-up and a conversion, and TRIM moved at every cycle; OUT must be at VSS in power-down, move only in the precharge and the hold, and lie in its band at each READY and within 0.5% three conversions later. The run of 2026-12-24 (`signoff sim signoff/coeta.toml sequencer --corner tt`) made 365030 checks with no failure, the reset test left no output unknown, and the planted fault tests/faults/trim_single_sample.patch gave 40 failures.

## Model

The real-number model, model/coeta_model.sv, wraps the RTL sequencer (instance `sequencer`) and turns its enables into the integrator's equation. It runs in Icarus (`iverilog -g2012`) and reads `name = value` lines from the file named by `+coeta_params=PATH`; a missing file or name or an unreadable line stops it with `$fatal`.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, pd, dem_en, trim[8:0] | input | as the macro's pins |
| temp_c | input, real | die temperature in C |
| out | output, real | OUT in V, VSS in power-down |
| ready | output | the sequencer's READY |

At each falling edge with SMP_EN high the model samples the selected state's VCORE at temp_c plus the kick residue; at the REF step it forms OTAOUT from the terms below, the hold copies it to OUT, PRE_EN pulls OUT towards VCORE, and PD or RST_N clears OUT. Temperature-dependent parameters are given at 0, 27 and 70 C and interpolated.

| Term | Equation | Parameters and their block run |
|---|---|---|
| core | G(code)·mean(VCORE), G = 16·Cs/Ci(code) | the 16 static states, refgen with biasgen and Cs at DC (blocks_dc) |
| kick | G·(VCORE at the sampling edge - VCORE static) | the integrator path on the core held in state 0, VCORE read at the 16 sampling edges (blocks_integrator) |
| offset | (1 + G)·Vos | two OTA copies closed through 100 MOhm dividers at 0.55 V and 0.65 V out, INP at VSS (blocks_dc) |
| gain | OUT·(1 + G)/A, subtracted | the same two OTA points |
| vcm | -Cp·VCM/Ci(code) | VCM at DC; Cp from the REF step of blocks_integrator, Ci·(dOTAOUT/dSUM - 1) |
| injection | Q/Ci(code) | what is left of the blocks_integrator result after the terms above |

Cs, Ci's fixed part and the CDAC bits are counted unit cells; the unit cell, Ch and the gate load come from a 1 kHz AC point. The model's core has no start-up dynamics beyond its output resistance, so it says nothing about wake-up time; READY comes from the RTL's count.

### Model bench

benches/model.py (`signoff sim signoff/coeta.toml model --corner CORNER`) writes coeta_params.txt and, at mid-code and 0, 27 and 70 C, runs the model and one whole-macro conversion from an active operating point; the conversions run in a second ngspice process beside the block runs. error_mv is the largest |model - transistor|; tc_out_ppm is OUT's box coefficient, (max - min)/OUT(27 C)/70 C, of the transistor conversions. It prints each term and fails by name when a latched CDAC bit leaves its level between period 1 and the end of the hold, when VZ rises before the REF step or the hold never closes, and when an operating point needs more than the dynamic gmin stepping that all take here (all 54 of the DC deck and each transient's).

Both transient decks run Gear at trtol=3 with chgtol=1e-15 (benches/model_settings.inc, since 6bfcb3c); trtol=3 at the default chgtol lost a latched bit (below), and trtol=1 took 1.5 to 2.5 minutes a conversion against 1 to 1.5. Cp, the kick residue and the switch charge come from a conversion of the integrator path (analog/coeta.sp without refgen) on the core held in state 0; the macro conversion checks a rotating core's rotation, sequencing and sampling against it.

The README gives each corner's figures from the last clean-clone CI run. OUT's 72.6 ppm/C at fast_hot is above the 60 ppm/C stretch row, which the tc bench judges on the core alone.

### Why OUT drifts twice as much as the core

At tt OUT moves by 1.87 mV from 0 C to 70 C, against 25.5 ppm/C for the 16-state core mean (tc bench). The model's split (model bench, tt, 2026-12-24):

| Term | 0 C (mV) | 70 C (mV) | Change (mV) | Share of OUT's coefficient (ppm/C) |
|---|---|---|---|---|
| core, G·mean(VCORE) | 602.630 | 603.689 | +1.059 | 25.3 |
| vcm, -Cp·VCM/Ci | -4.329 | -3.546 | +0.783 | 18.7 |
| injection | 0.065 | 0.111 | +0.046 | 1.1 |
| offset, (1 + G)·Vos | 0.812 | 0.844 | +0.032 | 0.8 |
| kick | -1.921 | -1.954 | -0.032 | -0.8 |
| gain | -0.199 | -0.211 | -0.012 | -0.3 |

VCM falls from 0.3486 V at 0 C to 0.2904 V at 70 C (biasgen's lvt diode), and Cp, about 25 unit cells (230 fF, 150 fF of it the estimated SUM wire load), is 1.23% of Ci at mid-code. A VCM with a flat temperature coefficient, or a smaller summing node, would bring OUT's coefficient close to the core's.

### Cs kick residue

With the core held in state 0, VCORE at the sampling edge sits 2.43 mV (tt), 3.74 mV (slow_cold) and 1.59 mV (fast_hot) below its static level at 0 C (blocks_integrator, refgen extracted), against a 50 uV budget. It moves under 0.05 mV over temperature, so the trim takes it out, but it is 1.9 mV of OUT at tt, which the model must carry against the 2 mV row.

### Trim latch flip at trtol=3

In the macro conversion at fast_hot, 27 C, code 256 (model bench deck at the trim bench's settings, refgen extracted), B8 fell from 1.98 V to 0.04 V in one step of about 10 ns, 170 ns after period 6's rising edge, with LAT low and TQ8 high; slow_cold lost bit 0. At trtol=1 B8 held. The flip was in swdrv's sd_latch of that build, its enable low and its input still (design review D1).

### Records on the model

`make model-records` runs three records on the model alone and writes them to build/model/; `MODEL_PARAMS=PATH` names a model bench run's parameters, and without it the model bench runs at tt first. On the parameters of the tt model bench of 4a4f1d2's clean-clone CI run (2026-12-27):

| Record | Result |
|---|---|
| transfer, 512 codes | OUT 0.530427 V at code 0, 0.597549 V at 256, 0.683751 V at 511; each step, scaled to a part trimmed at its own code, from 0.263 mV to 0.339 mV, 0.297 mV at code 256; steps from 0.776 to 1.289 mean steps |
| temperature, 0 C to 70 C in 1 C steps | 0.597157 V at 0 C, 0.597548 V at 27 C, 0.598971 V at 70 C, 43.4 ppm/C |
| power-down and wake cycles | 1000 cycles, PD held 2 to 8 periods from 0 to 22 periods into a conversion; READY 33 rising edges after the one that samples PD low, and OUT at READY within 0.5% of its settled value, every time |

The model's first conversion after a wake-up is already settled, so the cycle record checks READY's count, the precharge, the hold and the clear, not the core.

### Model steps and its fault

benches/model_steps.py reads the capacitors from the netlist and runs the DC block deck and the model's 512-code transfer at the corner, about 15 s a corner. Its summing-node parasitic is the SUM wire load alone, and it leaves out the kick and the switch charge. The project rows model_step_low and model_step_high hold every step between 0.5 and 1.5 mean steps, so a lost, stuck or mis-sized CDAC bit fails: the fault cdac_bit4_units draws bit 4 from the 8-unit group, and the transfer falls by about nine mean steps at code 16 (step_min_ratio -9.0 at tt).

## Latches and integration settings

### Why 8b9fe19 lost its trim code and VZ

The clean-clone CI run of 8b9fe19 failed four runs (Logic, phases and drivers): within one time step the simulator took a latch's other stable state as the solution. Trim samples 11 and 16, rerun alone on 8b9fe19 with the latch nodes saved (`python3 benches/trim.py` with the SIGNOFF_ variables of a `signoff sim signoff/coeta.toml trim --corner tt --samples 16` folder, `.option seed` set to 11 and 16, refgen extracted, 2026-12-24), gave the CI figures exactly:

| Run | Time point | What moved, in one step |
|---|---|---|
| sample 11, 0 C, code 260: OUT 0.684782 V | 16.181 us to 16.186 us, 0.93 us after period 0's falling clock edge | the seven bits at 0 went to 1; bit 0's storage node rose from 0 V to 1.10 V; lat_en_n at 2.07 V, above the supply |
| sample 16, 27 C, code 256: OUT 0.526405 V | 16.151 us to 16.157 us, 0.89 us after that edge | B8 and its storage node fell from 1.80 V to 0.08 V and 0.17 V, lat_en at 0 V and TQ8 at 1.80 V |

Both jumps sit on phasegen's first delayed edge, the latch closed and its inputs still, in a 5 ns to 6 ns step, with the trim deck already at Gear, trtol=3; the line and codes failures are the same jump (design review, D1). ngspice's truncation check scales a capacitor's charge tolerance with max(|q|, chgtol), and a minimum latch node holds less than the default chgtol of 1e-14 C: at Gear, trtol=1 and the default chgtol the new trim latch still took TQ with LAT closed in the latch bench at tt (1.65 us into periods 3 and 10, one 5.9 ns step each, code_errors 2), and at chgtol 1e-15 or 1e-16 no latch moved outside LAT.

### Integration settings of the whole-macro decks

benches/macro_settings.inc sets `method=gear chgtol=1e-15`; trtol stays at the 1 that the XSPICE devices force. Rerun on 8b9fe19 with these settings (refgen extracted, 2026-12-24; trim samples through benches/trim.py with TRIM_SETTINGS the same), the four failing runs kept their code and VZ at every time point:

| Run on 8b9fe19 | Code at the CDAC and VZ | Figures |
|---|---|---|
| line, tt | 256 throughout; VZ high only in periods 16 and 17 | reg_mv_per_v 0.499 (CI 186.77) |
| codes, slow_cold | 0, 256, 511, each taken inside LAT; VZ as above | OUT(256) 0.60711 V, ratio0 0.8881 (CI 0.5890 V, 0.9152) |
| trim, sample 11 | 256, 260, 260, 256, 254 in its five conversions | error_0c_pct -0.039, error_70c_pct 0.252, dem_off_pct 0.213 |
| trim, sample 16 | 256, 279, 279, 256, 302 | error_0c_pct -0.060, error_70c_pct 0.217, dem_off_pct 0.258 |

Line at tt on 8b9fe19 took 44,349 time points with the trapezoidal rule, 53,040 with Gear (0.3156 mV/V, right code) and 76,464 with Gear at chgtol=1e-15; a trim conversion went from about 7,300 to 15,000. The new latches at the trim bench's earlier settings (trtol=3, Gear, default chgtol) held samples 11 and 16 in all five conversions (trim_code 247 and 248).

### REF step latch (phasegen)

VZ, once a NAND SR latch gated by P1R, is a clocked-inverter D latch: it takes VCMZ_EN while P1R is high, holds while it is low, and clears through a NOR in the loop while CLR is high. P1R_N leads P1R by one inverter, so in the overlap only the PMOS or only the NMOS halves conduct and neither edge has a fight. VZ and VZ_N are buffered and change only after P1R rises, one delay after CLK.

### Trim latch (swdrv)

The old transmission-gate latches shared one 0.42/1 enable pair (about 95 fF for nine), held state through a 0.42/2 feedback gate that beat the input NMOS writing a 1, and carried the CDAC switch gates on their storage nodes. Each bit is now a clocked-inverter latch like VZ, with its own enable pair from one shared line (tlat_n, a 1.68/0.84 inverter after the LAT/PD NAND) and buffered B and B_N. It is open while LAT or PD is high. Ports and net names at the coeta level are unchanged.

| Latch bench, schematic, 2026-12-24 | tt | slow_cold | fast_hot |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| lat_overlap_ns, larger of opening and close, bits 0 and 8 | 0.56 | 0.81 | 0.44 |
| write_open_ns, LAT rising to B0 | 5.43 | 7.70 | 4.25 |
| write_data_ns, TQ0 inside LAT to B0 | 4.50 | 6.70 | 3.30 |
| idd_pd_na, phasegen, swdrv and CDAC in power-down | 0.543 | 0.436 | 0.884 |
| Wall time, three runs sharing eight cores | 3.7 min | 3.0 min | 2.9 min |

The overlap is set by the close, where en_n rises through a 0.84/1 PMOS (0.86 ns at slow_cold with a 0.42 NMOS on en). With the new blocks the phases deck meets phase_order and trim_latch_order at tt, slow_cold and fast_hot (schematic, 2026-12-24), and the powerdown bench at fast_hot (`signoff sim`, 2026-12-24, refgen extracted) gave idd_na 0.613 and sum_min_v -0.0201 V, against 0.642 nA to 0.693 nA before. With the new latches and settings, wake at tt and codes at slow_cold met every row they judge (extracted refgen, `signoff sim`, 2026-12-24).

### Latch bench

benches/latch.sp (scripts/gen_latch_bench.py) runs swdrv, phasegen and the CDAC on stand-in enables for 27 periods with LAT in each, moving TQ before, inside and 20 ns either side of LAT's close, PD at a clock edge, RST_N around the close, every bit both ways, and VDD by 0.18 V or 0.36 V in three holds. It checks that the code on B, B_N and the bottom plates, and VZ, hold from LAT's close until LAT_N (or P1R_N) falls again. Its planted fault tests/faults/trim_latch_neighbour_tq.patch (bit 3's latch on TQ2) gave code_errors = 11 at tt, slow_cold and fast_hot (2026-12-24).

### What the default chgtol lets through

At Gear, trtol=1 and the default chgtol the latch bench at tt gave code_errors = 7 (schematic, 2026-12-24): at 98.18 us, 311.80 us, 525.43 us and 617.01 us the latches whose TQ differed from their bit took TQ in one 6 ns to 8 ns step, 81 ns to 85 ns before LAT rose, after steps of 50 ns to 70 ns. The charge check's third divided difference spans those long steps: a 1.45 V jump of a 5 fC gate charge in a 7.9 ns step after 65 ns and 70 ns steps gives a new step of 9.5 ns at chgtol=1e-14 (accepted) and 6.7 ns at 1e-15 (rejected).

| Setting, latch bench at tt cut to 130 us | Jumps of bits 0, 1 and 8 with LAT low | Accepted and rejected points | CPU |
|---|---|---|---|
| Gear, trtol=1 | 2 | 2,977 and 999 | 35 s |
| Gear, trtol=1, chgtol=1e-15 (the decks' setting) | 0 | 4,725 and 1,731 | 37 s |
| Gear, trtol=1, step bound 60 ns | 0 | 4,357 and 975 | 29 s |
| Gear, trtol=1, reltol=1e-4 | 0 | 5,868 and 2,080 | 35 s |
| Gear, trtol=1, maxord=1 | 0 | 10,317 and 8,605 | 81 s |
| trapezoidal rule, trtol=1 | 5 | 2,177 and 654 | 19 s |
| Gear, trtol=1, with itl4=100, rshunt=1e12, gmin=1e-15 or the Sparse solver | 2 each | as Gear, trtol=1 | 28 s to 30 s |

These early writes would be harmless in the macro, but the jumps of 8b9fe19 and of wake at trtol=3 were not early writes. The 60 ns bound and reltol=1e-4 were tried on this bench alone.

### Cheaper settings tried on this build

Each run is a copy of a `signoff sim` run folder of a10cdfc (2026-12-25), rerun with plain `ngspice -b` and `rusage all`: the whole latch bench at tt (schematic), and wake at fast_hot cut to 0.7 ms (23 periods, refgen extracted). None is taken.

| Setting | Latch bench at tt, code_errors | Wake at fast_hot to 0.7 ms: accepted and rejected points, analysis time |
|---|---|---|
| Gear, chgtol=1e-15 (the decks' setting) | 0 | 25,943 and 8,166, 250 s |
| Gear, default chgtol | 7 | 17,853 and 4,741, 165 s |
| Gear, default chgtol, 20 fF MIM on each trim and VZ latch storage node | 4 (write delays 8.8 ns and 7.9 ns against 3.9 ns and 4.4 ns) | |
| Gear, chgtol=2e-15 | 2 | 23,133 and 6,810 |
| Gear, chgtol=3e-15 | 0 | 21,800 and 6,347 |
| Gear, chgtol=5e-15 | 0 | |
| Gear, chgtol=1e-15, 0.2 us bound | | 22,719 and 8,039, 253 s |

The errors do not fall steadily with chgtol, so one bench cannot show a setting between 1e-15 and the default safe. The times of chgtol=2e-15 and 3e-15 are left out: the machine had slowed.

Wake at tt cut to 1.16 ms (a99685c's decks, 2026-12-26): device bypass took 19% off but moved the first held OUT by 0.30 mV (by 69 uV at reltol=3e-4, which took 16% more time), and a 0.5 us bound took 1% off. None is taken.

### Where a whole-macro time point goes

A settled period of wake at tt (fac4a81's CI run) has 916 accepted points: about 130 after CLK rises, 85 after it falls, 75 to 105 at each of phasegen's four delayed edges, and 150 set by the bound. Cut to 0.25 ms and rerun with `ngspice -b` (2026-12-26), the run took 27% less analysis time for the same points on refgen's schematic (91 MOS devices against the extracted 130, and none of the extracted 1,964 capacitors) and 30% less at the default chgtol; trtol=3 set in the deck changed nothing, since the XSPICE devices hold it at 1. The time of a point follows the MOS count: the 96 first-stage rotation inverters, 13% of the devices, took 14% of the load time.
