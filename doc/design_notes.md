# Design notes

Each note is a failure met while Coeta was built: what failed, its cause, its fix, and the run that shows the fix. Unless a note says otherwise, a run is `signoff sim signoff/coeta.toml BENCH --corner CORNER` on the netlists of its day, with refgen extracted once it was drawn and every other block schematic.

## Core (refgen)

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| ngspice stopped at ss with "Pclm is not positive" for the unit PMOS | The kit's narrow long bin (W under 0.55 um with L of 8 um or more, and pfet_01v8 of W = 1 with L above 6) has a negative pclm at ss | Units are 1.5/12; narrow devices stay at L of 7.9 um or less | tc and loop at slow_cold |
| Devices above L = 20 um found no model | The models have no bin above 20 um | Long devices are series devices | tc at every corner |
| The loop broken at the amplifier input gave an unstable open loop | A second path through VG and the other input stayed closed | The loop is broken at the amplifier output, across one resistor segment (Tian's method) | loop |
| The first phase-margin script had the wrong sign | The current-injection ratio was taken the wrong way round | +i_r/i_f with current injected on the PGATE side | tests/test_loopgain.py |
| Core loop phase margin 48 degrees at tt | The amplifier's tail was too strong for its Cc | Tail halved (W = 0.6 um) | loop: 59.5, 67.8 and 50.1 degrees at tt, slow_cold and fast_hot (extracted) |
| The first start-up sensor injected current in normal operation at ff | Its threshold followed absolute Vth | The sensor compares a 0.42/16 copy of the unit current with a small replica of M6 driven from VCORE | wake, `sensor_margin_v` at three corners |
| PD release took 241 us to settle | DA rose to 1.6 V in power-down and the amplifier slewed it back at 6 mV/us | lvt diode clamp from DA to VG | startup |
| PD release took 311 us at tt in the whole macro | SU held PGATE low for two whole cycles and drove VCORE to 1.7 V | SU acts only through the start-up sensor | startup |
| PD release took 342 us at slow_cold | A plain precharge switch pulled VCORE to 0.06 V, the injector and SU drove DA into its clamp | Current-limited precharge (Integrator) | startup at slow_cold |
| core_startup missed on the merged design (387 us after the ramp at tt, no settling at slow_cold) | The measurement read VCORE at the sampling edge, where it carried 1.1 mV to 1.5 mV of the Cs kick only in sampling periods; the extracted refgen coupled VCORE 35 fF to the branch A drain, which made the kick that large | VCORE on the outer track of each channel (Layout), and the core read at the end of phase 2, with the kick residue at the sampling edge printed apart (`kick_residue_mv`) | startup, clean-clone CI of 91aabd7: 204 us worst, residue 0.77 mV to 0.92 mV |
| LVS could not match the resistor segments | Magic draws and extracts a 0.35 um body as res_high_po_0p35, which netgen keeps apart from res_high_po | Rptat, Rout and the amplifier segment are res_high_po_0p35 segments of l = 10 um in the schematic | refgen.toml lvs |
| The tc, loop and noise benches loaded PGATE with two gates standing in for biasgen | They were written before biasgen | The benches instantiate biasgen through a 0 V sense source, with the wire loads of analog/coeta.sp | loop at three corners |
| The noise stretch row is missed, 28.7 uVrms against 15 | Flicker noise of the unit PMOS, 35 uV at VCORE | Open: the units need about four times their gate area, which moves the loop compensation | noise at tt (an estimate from .noise) |

## Layout

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| 120 via2 and 720 metal2 spacing errors in both decks | Each dummy switch dropped gate and source to VDD 0.395 um apart, with two via2s on one track | Pins of one net closer than 0.6 um on a track share one long via2 | refgen.toml drc |
| Metal3 area errors at the top-plate pins | The via stack's metal3 was 0.42 by 0.33 um, under the 0.24 um2 minimum | 0.52 by 0.52 um pad | refgen.toml drc |
| VCORE coupled 17.8 fF to SC_N15 and 65 fF to PGATE, and the loop margin fell to 48.7 degrees at fast_hot | Spines stood in port order, so the core's nets ran beside the rotation lines | Spines ordered to shield the core, rails first on each track group | loop at fast_hot, 51.3 degrees |
| The Cs kick moved DA by 11 mV and left VCORE 1.1 mV low at the sampling edge | VCORE ran beside DA in the unit-array channels (35 fF) | VCORE on the outer track of its group, rails next: under 2 fF to DA, 4.2 fF to PGATE | refgen.toml SIGNOFF PASS, tc 25.5, 12.4 and 48.7 ppm/C |
| Magic's interactive DRC flags the abutted rings of a unit row | The generator rings of neighbours overlap exactly | None needed: the sign-off runs Magic's rules on the flattened GDS, which is clean | refgen.toml drc |

The extracted tc is about 4.5 ppm/C lower than the schematic's at every corner. Splitting M1 and M2 into two fingers, as drawn, accounts for 1 ppm/C of it; the rest is not traced.

## Bias and OTA

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| A pfet_01v8 input pair left no tail headroom at 1.62 V | Its Vsg is 1.0 V to 1.1 V at 50 nA to 100 nA | pfet_01v8_lvt pair with its body at VDD | ota at slow_cold |
| Every configuration settled with OTAOUT at VDD | INN and INP were swapped on the mirror | INN on the diode side | ota |
| OTA gain 70.4 dB at tt | L = 2 for the pair and load | L = 4, about 75 dB | ota, 75.2 dB to 75.4 dB in reset |
| Phase margin 58.6 degrees at fast_hot | The zero sat too high | 1.9 pF and 400 kOhm | ota, 79.8 degrees or more at every corner |
| OUT at code 511 was 2% below the capacitor ratio at slow_cold | The trim latch moved 511 cells from OTAOUT to REF just before the reset, and the OTA slewed at 0.08 V/us, so SUM stood 45 mV above REF at the end of the reset | Tail 300 nA and output stage 550 nA (the same 0.9 uA), slew 0.16 V/us; the latch later moved inside the reset (Logic) | codes at slow_cold |
| VCM stood 49 mV low at the end of a reset at code 511, slow_cold | REF's return takes up to 1.8 pC from VCM, and the VCM diode sources only 200 nA | Follower from a replica pair pulls VCM up as it dips | codes at slow_cold |
| The ota bench measured its own stand-in network | It predated analog/integrator.sp and analog/cdac.sp | The bench instantiates both, with biasgen, the core and the 1 pF gate load | ota at three corners |

## Logic, phases and drivers

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| d_cosim hung at the first time step | ngspice's Icarus link carries one 32-bit word a port | Three output ports of 32 bits or less | every whole-macro bench |
| A long starved stack gave almost no delay | Its channel charge dumped into the output | Four 0.42/7.9 devices with the switch at the output end and a 190 fF MIM load | phases |
| Slow edges drew crowbar current | Ordinary inverters read slow nodes | Each slow node feeds a starved stage or an L = 4 um reader | phases, supply current |
| Ci was never reset | The top level named the reset complement RST_N, which ngspice joined to the pin RST_N | Phase nets CIRST and CIRST_N | wake |
| The first result after wake-up was 3.1% high at tt | The OTA leaves power-down saturated and needs about 20 us | Ci held in reset from cycle 0 to 14 | wake, `error_pct` |
| OUT overshot by 0.86 mV at the hold and the ripple was 1.64 mV at slow_cold | The hold closed 14.4 us after the REF step with OTAOUT 1.13 mV away | 18-period conversion, REF at VSS through periods 16 and 17 | wake at slow_cold, ripple 0.19 mV |
| PD for one period left SUM at -0.26 V through power-down; from the hold it would reach -0.53 V | Nothing emptied Ci at entry | Clearing period in the sequencer, Ci reset closed in power-down, OTA cut by PDD later | powerdown |
| SUM fell to -0.187 V at code 511 at fast_hot | The trim latch opened at 2d, before the Ci reset at 3d, moving 511 cells from the held OTAOUT to REF with Ci charged | The latch opens at 4d, inside the reset | codes at fast_hot, -0.057 V |
| An entry by RST_N cut the OTA 278 ns after the reset closed at fast_hot, under the 0.4 us the reset needs | PDD followed PD through one ramp delay | Two ramp delays, 529 ns at fast_hot | phases; powerdown, -0.020 V |
| The logic drove 1.8 V into a 1.62 V or 1.98 V macro in the line bench, and kept driving its lines through a supply dip | The d_cosim bridges swung to the corner's fixed vdd | Bridge levels scaled by the VDD node (analog/sequencer.sp), and supply events with RST_N held | line at fast_hot: 0.11 mV/V against 0.30 mV/V with fixed levels |
| One inverter a rotation line failed four rows in the clean-clone CI of 8b9fe19 (trim samples 11 and 16, line at tt 186.8 mV/V, codes at slow_cold ratio 0.9152): OUT sat at another code's level | Numerical: the trapezoidal rule's ringing flipped a trim latch output (B8 in line at tt) and phasegen's VZ latch (codes at slow_cold) with their inputs idle; see Latches and integration settings | Reverted; latches rebuilt, Gear integration in every whole-macro deck, and every bench checks the latched code and VZ at each conversion | Latches and integration settings |

## Integrator and benches

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| The trim range spanned 127 mV to 140 mV | Cs 110 with 1978 fixed Ci units gives about 0.183 VCORE, and the first result at 511 lost 2% | Cs 100 units, fixed Ci 1766 units (Ci(mid) 2021) | codes, 154 mV at every corner |
| OUT fell 39 uV a period at fast_hot and the ripple reached 1.00 mV | A single 0.42/0.3 clear switch leaked about 4 pA at ff, 70 C | Two 0.42/4 NMOS in series | droop at fast_hot, -3.5 uV a period |
| OUT drifted -37 uV a period at slow_cold | ngspice's gmin of 1e-12 S across every junction, not leakage (the droop bench gives the same drift at reltol=1e-4 and 20 ns) | gmin=1e-15 in benches/macro_settings.inc and, since this build, benches/trim_settings.inc | wake at slow_cold, -0.053 uV a period |
| The precharge pulled VCORE to 0.06 V at cycle 2 | A plain switch tied 3.2 pF at 0 V to VCORE | 3.6 MOhm res_high_po string (tau about 12 us) | startup, VCORE dips to 0.62 V |
| wrdata wrote no column for `-i(vrepd)` | A leading minus is not read as a vector | `let inj = -i(vrepd)` first | wake |
| signoff refused the integrator using the CDAC's unit-cell groups | Each listed block's file must stand alone | The integrator has its own groups | every run |
| measure/trimcode.py read one cell for each grouped kit instance | It read no m | It counts m cells and fails a group whose mult differs | tests/test_trimcode.py |
| The trim bench's stand-in drove its enables without their 2 kOhm | Source nodes named like the ports (rst_en and RST_EN), which ngspice joins | Source nodes named drive_* | trim |
| The trim bench's first conversion was 16 mV high | The operating point left the OTA saturated | The deck starts CLK high, so the operating point lies inside period 0 with Ci in reset | trim |
| trim_change read the ripple as well as the code change | It was a plain peak-to-peak over a hold and a droop | OUT minus OUT two conversions earlier, so the repeating ripple cancels | tests/test_trimchange.py |
| The trim deck ran at trtol=7 and moved OUT by 2.2 mV | It has no XSPICE device | trtol=3: the error figures of seeds 1 and 3 at tt moved by 0.027 points or less against trtol=1 | trim |
| Trim samples 2 and 15 stopped on a VZ flip with its inputs idle (clean-clone CI of e44ee95) | The trapezoidal rule at 0.2 us left a point-to-point ringing on the SR latch | Gear integration in benches/trim_settings.inc | trim, 20 samples in the clean-clone CI of 91aabd7 |
| A merged codes and codes_change deck read OUT(511)/OUT(256) as 1.1416 at slow_cold, under 1.143 | Its 511 result was the first after a move from 0, 3.1 mV low, with the trim latch still opening before the reset | The merged deck of this build reads 511 from a second conversion and checks the first against the level that codes 0 and 256 predict | codes at three corners |
| The line, startup, powerdown and codes_change figures stayed good when their stimulus missed (a missed conversion read 0.005 mV/V, a core stuck at 0.70 V passed) | No bench checked that its stimulus landed | measure.line, measure.startup, measure.powerdown and measure.codes check the holds, READY, the codes, the entry periods and each event's final level against the PD release, and print no figure otherwise | tests/test_line.py, test_startup.py, test_powerdown.py, test_codes.py |
| The trim bench went on after a transient operating point or a failed gmin or source stepping | Its log was searched only for errors | measure/trimrun.py stops the sample on either | tests/test_trimrun.py |
| The new solver check stopped trim sample 1 at tt, whose dynamic gmin stepping failed before true gmin stepping completed | It stopped on any failed route, though the search then converged | A sample stops only where the search ends on a failed route or falls back to a transient start; the model bench judges its searches the same way | tests/test_trimrun.py, tests/test_model.py |
| The start-up bench's latch check found VZ high at t = 0 | The operating point is solved with the sequencer's outputs undefined, before reset is released | The check starts at RST_N's first release | startup at three corners |
| Trim samples 7 and 17 stopped in the clean-clone CI run of f7cd76e: B3 rose with code 263 latched, and VZ rose before the REF step | The trapezoidal rule at chgtol=1e-15, taken for its speed on four samples, still let latches jump | Gear at chgtol=1e-15, as in the whole-macro decks; both samples rerun alone from that run's headers held their codes and VZ | `python3 benches/trim.py` on samples 7 and 17, 2026-12-24 |
| The carry read 1.29 mean steps at slow_cold in the merged codes deck, 0.21 steps from the row's bound | Its 256 result was the first after a move from 511, and two conversions at one code differ by up to about 70 uV | Code 256 is read from its second conversion too; the carry then read 0.97 at slow_cold and 1.00 to 1.01 in the CI run | codes at three corners |
| The noise bench wrote a spectrum of one point | `noise ... 161` asked for summaries every 161 points, and the spectrum plot then held only the first | The summary count is dropped; the integrated figure is unchanged (28.679 uVrms at tt) | noise at tt |
| A supply step moved the held OUT by 80 mV to 100 mV until the next hold (line bench waveform, all three corners, CI run of f7cd76e) | OUT is held on Ch between refreshes, and the bench's 1 pF PMOS gate load couples it to VDD | Open: the line figure is read after the next hold and is not affected, but a supply step reaches a held OUT for up to one conversion (549 us); a larger Ch or the buffered output that the specification names as later work would reduce it | line |
| The planted trim_single_sample fault was counted as a crash, not a catch, in the same run | The sequencer command exited 1 after printing failures = 40 | With --figure, run_reset.sh and run_sequencer.sh exit 0 once they print their figure, so signoff judges it; make test still fails on a count | the patched copy gives failures = 40 and exits 0 |

## CI time

| Failure | Cause | Fix | Shown by |
|---|---|---|---|
| CI took 76 minutes (clean-clone CI of e44ee95) | trim (20 samples of six conversions) and codes with codes_change carried 400 of 500 job-minutes | trim drops the DEM-off 0 C conversion and runs at trtol=3; line reads its 1.62 V result one conversion earlier | clean-clone CI |
| CI took 106 minutes (landing CI of 3d1afe5) | Device evaluation of the whole macro: swdrv's idle logic (406 of 777 MOS devices) and 2400 single MIM cells at every time point | CDAC and Ci groups as single kit instances, a transmission-gate trim latch, codes_change and powerdown shorter | clean-clone CI of 91aabd7, 46.8 minutes |
| CI took 107 minutes (landing CI of bc900ca, inside CI's 120 but over the 45-minute bound) | The trim bench at Gear with chgtol=1e-15: 10.4 to 13.5 CPU-minutes a sample, 243 of the 694 job-minutes in the clean-clone CI of 3ce97f8; the whole-macro decks take most of the rest | The wake bench ends one conversion earlier (73.2 periods); the cuts below were tried and not taken. Open: the clean-clone CI of 3ce97f8 took 107.9 minutes, with codes, whose rows come after the specification's, starting 62 minutes in | clean-clone CI of 3ce97f8 |
| trtol=3 in the whole-macro decks (`set xtrtol=3`, which overrides the trtol=1 that ngspice forces with XSPICE devices) with a 0.2 us bound took wake at tt from 119,864 to 75,033 time points and moved OUT by 20 uV, but wake at slow_cold gave no figure: VZ's storage node fell from 1.62 V to 0.12 V in one 6 ns step at 702.747 us (period 23, 0.84 us after the rising edge, before phasegen's first delayed edge) with P1R low, CLR low and VCMZ_EN low | Numerical, the latch jump of 8b9fe19 again: the closed latch took its other state within one converged step. `itl4=100` gave the same iterations and the same jump, so it is not a restart after a failed Newton step; trtol=1 at the same bound kept VZ low | Not used: the decks keep trtol=1. trtol=7 ended at 0.85 ms with 'time reversal' from the Icarus link, which cannot take back a rejected step | `signoff sim` of wake at slow_cold, 25 periods, refgen extracted, 2026-12-24 |
| trtol=7 in the trim bench took 23% off a sample (10.5 against 13.6 CPU-minutes) | A looser truncation check after each clock edge, where most of a period's time points lie | Not used: it moved the error figures of samples 1 and 2 by up to 0.055 points, through a one-code change of sample 2's trim, over the architecture's 50 uV agreement | `signoff sim signoff/coeta.toml trim --corner tt --samples 2` with TRIM_SETTINGS at trtol=7, 2026-12-24 |
| Device bypass (`.option bypass=1`) took 30% off a wake run but moved VCORE at the end of phase 2 by up to 0.87 mV | Bypassed devices hold stale currents through the core's slow settling | Not used | wake cut to 0.6 ms at tt |
| Every run of the CI of 3ce97f8 except latch, phases and droop ran ngspice on two threads | ngspice's OpenMP build loads devices on two threads unless a deck sets num_threads, and the second thread spins: eight runs side by side had sixteen threads on eight cores | `set num_threads=1` in every deck's control section and in the trim and model benches' ngspice sessions. Wake at tt cut to 0.25 ms took 62.5 s of CPU and 63.5 s of wall time on one thread against 118.6 s and 64.9 s on two, with the same 8,004 accepted points; codes at slow_cold, run alone, took 31.0 minutes against 36.9 to 37.5 in the CI run, with the same figures | wake at tt cut to 0.25 ms, run from that CI run's folder; `signoff sim signoff/coeta.toml codes --corner slow_cold`, 2026-12-24 |
| CI took 127.9 minutes on one thread a run (clean-clone CI of 058a474), over CI's 120 | One thread changed no figure, but the long decks took 13% to 24% more job-minutes than in the run of 3ce97f8 (822 against 694 in all) while the latch and tc benches took the same, so the machine was slower; 822 job-minutes need at least 103 minutes of eight cores, and codes, started 72 minutes in, ended the bench runs 45 minutes later | Open: about half the job-minutes must go, through a latch-safe setting cheaper than Gear at chgtol=1e-15, and codes must start with the specification's rows | clean-clone CI of 058a474, 2026-12-24 |
| CI took 155.7 minutes (clean-clone CI of f4d4741, 2026-12-25), over CI's 120 | The trim-code deck ran in the wake bench's worker from the start, as below, but the machine was slower for the first 90 minutes (wake-up decks 27.8 to 31.1 min against 20.4 to 23.5, trim samples 16.4 to 21.6 against 13.0 to 17.2), so the run took 970 job-minutes, at least 121 minutes of eight cores; powerdown at tt and slow_cold, asked for only by a project row, started 105 minutes in and ended the bench runs | powerdown_entry_sum was made the first project row (df00a47), which would have started those two runs about 5 minutes earlier; the entry deck now runs in the wake bench's worker instead (row below). Open: the job-minutes must fall by half (Cheaper settings tried, below, found no cheaper latch-safe setting) | clean-clone CI of f4d4741 |
| CI took 161.5 minutes (clean-clone CI of a99685c), over CI's 120 | The machine was slower throughout: unchanged benches took 24% to 64% more job-minutes than in f4d4741's run (trim 448 against 360); the entry deck beside the wake decks put ten processes on eight cores for the first hour, which moves work earlier and removes none | Open: the job-minutes must fall by half; a99685c's two changes changed no verdict and moved OUT by 10 uV or less | clean-clone CI of a99685c |
| The codes bench, whose rows are the project's, started 72 minutes into the run of 058a474 and ended the bench runs 45 minutes later | signoff starts runs in row order, the specification's rows first | benches/wake.py runs the wake-up deck and then the unchanged trim-code deck in the wake bench's worker, which holds the first row; the codes rows read wake.* figures, and measure.codes' ripple is renamed change_ripple_mv so that it cannot stand for wake.ripple_mv. In the run of f4d4741 the worker started at once and ended 84 to 87 minutes in, with every figure as in the run of 058a474 | clean-clone CI of f4d4741 |
| Powerdown at tt and slow_cold started 105 minutes into the run of f4d4741 and ended its bench runs | Only a project row asks for them, and signoff starts runs in row order, the specification's first | benches/wake.py runs benches/powerdown.sp beside its decks at tt and slow_cold (row powerdown_entry_sum_wake); the powerdown bench keeps fast_hot (powerdown_entry_sum) | a single wake run at tt with WAKE_DECKS=powerdown gave -0.0166475 V, as the powerdown bench at tt in f4d4741's run; clean-clone CI of a99685c |
| At the 0.1 us bound about 29% of a settled period's accepted points lay between the clock edges (wake at tt, f4d4741: 275 of 945) | The bound, not the truncation error, sets the step there | A 0.2 us bound in benches/macro_settings.inc: wake at tt moved OUT by -4 uV; cut to 0.7 ms it took 6% fewer Newton iterations (102,012 against 108,158) | two clones of 979b974 side by side, 2026-12-25, refgen extracted |
| Trim sample 1's conversion at 27 C took 242 s in f4d4741's CI run and 84 s alone | The runs are bound by shared cache and memory: eight copies side by side took 158 s to 200 s each, four 124 s to 158 s, while a compute loop did not slow | None: eight at once still give 3.4 times one run's throughput; job-minutes depend on the load | plain `ngspice -b` copies of that deck, 2026-12-25 |

Device evaluation takes about 70% of a whole-macro transient, and at the 0.1 us bound about half of a settled period's 557 time points lie in its quiet part, where the bound sets the step. The other half fall around the eight switching events of a period.

## Sequencer flow

`bash flow/run_flow.sh` takes rtl/coeta_sequencer.sv through the stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk, flow/constraint.sdc) and reads the routed design back in one OpenROAD session (flow/report.tcl). The flow repairs and times two views, sky130_fd_sc_hd__ss_100C_1v60 (slow) and sky130_fd_sc_hd__ff_n40C_1v95 (fast), with the 32.768 kHz clock and a 5% derate, early and late. RST_N reaches only the reset synchroniser's asynchronous clears, so the SDC sets it false. The other inputs have a minimum input delay of zero. The clock tree is built from clkbuf_2 and clkbuf_4, since the flow's own choice (a clkbuf_16 root and 16 clkbuf_16 branches for 118 flip-flops) drew 0.40 uA in all at typical. The figures below come from the routed layout of the run of 2026-12-24 (`signoff sim signoff/coeta.toml flow --corner tt`, the `flow` bench, which runs the same script).

| Figure | Value | Source |
|---|---|---|
| Routing DRC and antenna violations | 0 | detailed router's report, check_antennas |
| Worst setup slack | 24409.58 ns (slow), 24412.77 ns (fast) | report_checks on the routed netlist with its SPEF |
| Worst hold slack | 0.5662 ns (slow), 0.1031 ns (fast) | same |
| Standard cells | 593, taps included, fill excluded | flow metrics |
| Cell area | 5770.5 um2 on a die of 11316.7 um2 | flow metrics |
| Current from VDD at 32.768 kHz | 0.35 uA (internal 237 nW, switching 74 nW, leakage 325 nW) | report_power at sky130_fd_sc_hd__tt_025C_1v80, 0.1 transitions a clock period on every input |
| Leakage at ff | 3.88 uA | cell_leakage_power of sky130_fd_sc_hd__ff_100C_1v95 summed over the 1442 placed cells |

The leakage at ff is an upper bound for 70 C, since the kit's hottest ff view is at 100 C. You add it, with the current above, to the analog macro's own figures to get the VDD pin's total.

### The sequencer misses its current budget

The budget allows the sequencer 0.1 uA at typical, and the routed design draws 0.35 uA (run above). The 118 flip-flops cause most of it. Their clock pins and the clock tree take 0.24 uW of internal power at the clock rate, and the flip-flops alone leak 0.32 uW at tt. At ff and 100 C the flip-flops leak 4.4 uW of the 7.6 uW total, and the 98 delay cells (clkdlybuf4s15_1 and dlygate4sd3_1) that the flow's hold repair puts on the inputs add 1.4 uW, because the SDC gives the inputs no minimum delay. This build does not fix it. Two things would lower it: fewer flip-flops (48 of the 118 register the rotation lines, which a decoder after the 4-bit state could drive if it is shown glitch-free at the switches), and a minimum input delay that matches the always-on domain's own clock-to-output time.

### Sequencer bench

tests/rtl/sequencer_tb.sv runs the model (model/coeta_model.sv) around the RTL, with the parameter file tests/cases/sequencer_params.txt that `make sequencer-params` writes from the model bench at tt. It checks each phase of every conversion, READY's cycle, PD at every cycle of a wake-up and of two conversions (held and as one-period pulses), an RST_N pulse at every cycle of a wake-up and a conversion, and TRIM moved at every cycle. With the model it also checks that OUT is at VSS in power-down, moves only in the precharge and the hold, lies in its band at each READY and within 0.5% of its value three conversions later. The run of 2026-12-24 (`signoff sim signoff/coeta.toml sequencer --corner tt`) made 365030 checks with no failure, and the reset test left no output unknown. The planted fault tests/faults/trim_single_sample.patch, applied to a copy and run through the same command, gave 40 failures.

## Model

The real-number model, model/coeta_model.sv, wraps the RTL sequencer (instance `sequencer`) and turns its enables into the integrator's equation. It runs in Icarus (`iverilog -g2012`) and reads its parameters from a text file named by `+coeta_params=PATH`, one `name = value` a line. A missing file, a missing name or a line it cannot read stops it with `$fatal`.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, pd, dem_en, trim[8:0] | input | as the macro's pins |
| temp_c | input, real | die temperature in C |
| out | output, real | OUT in V, VSS in power-down |
| ready | output | the sequencer's READY |

At each falling edge with SMP_EN high the model takes VCORE of the rotation state that the sequencer selected, at temp_c, plus the Cs kick residue. At the REF step it forms OTAOUT from the terms below, the hold copies it to OUT, PRE_EN pulls OUT towards VCORE with the precharge time constant, and PD or RST_N clears OUT. Every parameter that depends on temperature is given at 0, 27 and 70 C and interpolated through the three points.

| Term | Equation | Parameters and their block run |
|---|---|---|
| core | G(code)·mean(VCORE), G = 16·Cs/Ci(code) | the 16 static states, refgen with biasgen and Cs at DC (blocks_dc) |
| kick | G·(VCORE at the sampling edge - VCORE static) | the integrator path on the core held in state 0, VCORE read at the 16 sampling edges (blocks_integrator) |
| offset | (1 + G)·Vos | two OTA copies closed through 100 MOhm dividers at 0.55 V and 0.65 V out, INP at VSS (blocks_dc) |
| gain | OUT·(1 + G)/A, subtracted | the same two OTA points |
| vcm | -Cp·VCM/Ci(code) | VCM at DC; Cp from the REF step of blocks_integrator, Ci·(dOTAOUT/dSUM - 1) |
| injection | Q/Ci(code) | what is left of the blocks_integrator result after the terms above |

Cs, Ci's fixed part and the CDAC bits are unit cells counted in the netlist that the bench simulates, and the unit cell, Ch and the gate load are measured by a 1 kHz AC point. The model's core has no start-up dynamics beyond its output resistance into its load, so it says nothing about the wake-up time; READY comes from the RTL's own count.

### Model bench

`signoff sim signoff/coeta.toml model --corner CORNER` runs benches/model.py, which makes the parameter file in its run folder (coeta_params.txt), runs the model at 0, 27 and 70 C at mid-code, and runs one conversion of the whole macro at each temperature from an active operating point, as the trim bench does. error_mv is the largest |model - transistor| of the three, and tc_out_ppm is OUT's box coefficient, (max - min)/OUT(27 C)/70 C, from the three transistor conversions. The bench prints each term at each temperature. It fails by name when a latched CDAC bit leaves its level between period 1 and the end of the hold, when VZ rises before the REF step or the hold never closes, in the block run and in the macro conversion alike, and when an operating point needs more than ngspice's dynamic gmin stepping. Every operating point of this design takes that first stepping route after a failed direct iteration (all 54 of the DC deck and each transient's), so the bench counts those and fails on a failed dynamic stepping, true gmin stepping, source stepping or a transient operating point.

Both transient decks run at benches/model_settings.inc, Gear at trtol=1, because the trim bench's trtol=3 lost a latched CDAC bit in the macro conversion at 27 C at fast_hot (bit 8) and slow_cold (bit 0), which the bench's code check caught (Trim latch flip below). At trtol=1 each conversion takes about 1.5 to 2.5 minutes, against 1 to 1.5 at trtol=3.

The block run that gives Cp, the kick residue and the switch charge is a conversion of the integrator path (analog/coeta.sp without refgen) on the core held in state 0, which is the DEM-off conversion of the macro. At a corner the 16 states lie within a few microvolts of each other, so the model's result there is close to that block run; the macro conversion then checks the rotation, the sequencing and the sampling of a rotating core against it.

| Corner (refgen extracted) | Model OUT at 0, 27, 70 C (V) | Transistor OUT at 0, 27, 70 C (V) | error_mv | tc_out_ppm | Bench time |
|---|---|---|---|---|---|
| tt | 0.597058, 0.597534, 0.598933 | 0.597060, 0.597530, 0.598930 | 0.0041 | 44.7 | 8.7 min |
| slow_cold | 0.604734, 0.604848, 0.605886 | 0.604755, 0.604815, 0.605873 | 0.0337 | 26.4 | 10.9 min |
| fast_hot | 0.589692, 0.590646, 0.592770 | 0.589690, 0.590643, 0.592766 | 0.0036 | 74.4 | 10.9 min |

These come from `signoff sim signoff/coeta.toml model --corner CORNER` on 2026-12-24, slow_cold and fast_hot run side by side, with the settings above. The bench takes about 11 minutes a corner, over the 8 job-minutes that the CI budget gives it, because of trtol=1; the trim latch's fix would let it return to trtol=3 (about 8 minutes at tt). OUT's coefficient at fast_hot, 74.4 ppm/C, is above the 60 ppm/C stretch row, which the tc bench judges on the core alone.

### Why OUT drifts twice as much as the core

At tt OUT moves by 1.87 mV from 0 C to 70 C (44.7 ppm/C, model bench, transistor conversions), against 25.5 ppm/C for the mean of the 16 core states (tc bench). The model splits the move as follows (model bench, tt, 2026-12-24).

| Term | 0 C (mV) | 70 C (mV) | Change (mV) | Share of OUT's coefficient (ppm/C) |
|---|---|---|---|---|
| core, G·mean(VCORE) | 602.630 | 603.689 | +1.059 | 25.3 |
| vcm, -Cp·VCM/Ci | -4.329 | -3.546 | +0.783 | 18.7 |
| injection | 0.065 | 0.111 | +0.046 | 1.1 |
| offset, (1 + G)·Vos | 0.812 | 0.844 | +0.032 | 0.8 |
| kick | -1.921 | -1.954 | -0.032 | -0.8 |
| gain | -0.199 | -0.211 | -0.012 | -0.3 |

The summing-node term carries nearly all of the difference. VCM falls from 0.3486 V at 0 C to 0.2904 V at 70 C (biasgen's lvt diode), and Cp is about 25 unit cells (230 fF, of which 150 fF is the estimated SUM wire load), 1.23% of Ci at mid-code, so the term rises by 0.78 mV. A VCM with a flat temperature coefficient, or a smaller summing node, would bring OUT's coefficient close to the core's. At fast_hot the same two terms give 74.4 ppm/C at OUT.

### Cs kick residue

With the core held in state 0 under the integrator path, VCORE at the sampling edge sits 2.43 mV (tt), 3.74 mV (slow_cold) and 1.59 mV (fast_hot) below its static level at 0 C (model bench, blocks_integrator, refgen extracted). The budget is 50 uV. The residue changes by under 0.05 mV over temperature, so the trim takes it out and it moves OUT's coefficient by under 1 ppm/C, but it is 1.9 mV of OUT at tt, which a model without it would have missed against the 2 mV row.

### Trim latch flip at trtol=3

In the macro conversion at fast_hot and 27 C (model bench deck, trim bench settings, refgen extracted, code 256), B8 fell from 1.98 V to 0.04 V at 6.0056 periods, about 170 ns after the rising edge of period 6, within one time step of about 10 ns. LAT and lat_en stayed at 0 V, lat_en_n and TQ8 at 1.98 V, and the latch's storage node fell with B8, so the rest of the conversion ran at code 0. The same deck at 0 C kept the bit, and slow_cold lost bit 0 at 27 C. The run was the bench's own macro deck, rerun alone in ngspice's pipe mode with B8, LAT, lat_en, TQ8 and the storage node saved. Rerun at trtol=1 (Gear, 0.2 us bound), B8 stayed between 1.925 V and 1.989 V and OUT came out at 0.590643 V. The flip is in swdrv's sd_latch with its enable low and its input still, as in the D1 runs of the design review, so the trim bench, which runs at trtol=3, can meet it too; it needs the latch's own fix, and until then the model bench keeps trtol=1.

### Records on the model

`make model-records` runs the 512-code transfer, OUT over 0 C to 70 C in 1 C steps and a thousand power-down and wake cycles on the model alone, writes each record and its figures to build/model/ and prints the figures. Give `MODEL_PARAMS=PATH` to take the parameters of a model bench run; without it the target runs the model bench at tt first. With the parameters of the tt run above:

| Record | Result |
|---|---|
| transfer | OUT 0.530414 V at code 0, 0.597534 V at 256, 0.683734 V at 511; each step, scaled to a part trimmed at its own code, from 0.263 mV to 0.339 mV, 0.297 mV at code 256; steps from 0.776 to 1.289 mean steps |
| temperature | 0.597058 V at 0 C, 0.597533 V at 27 C, 0.598931 V at 70 C, 44.8 ppm/C |
| cycles | 1000 cycles, PD held 2 to 8 periods from 0 to 22 periods into a conversion; READY 33 rising edges after the one that samples PD low every time, OUT at READY within 0.5% of its settled value every time |

The model's first conversion after a wake-up gives the settled result, so the cycle record checks READY's count, the precharge, the hold and the clear rather than any settling of the core.

### Model steps and its fault

benches/model_steps.py reads the capacitors from the netlist, runs the DC block deck at the corner, and runs the model's 512-code transfer at the corner's temperature in Icarus, about 15 s a corner in all. Its summing-node parasitic is the SUM wire load alone, and it leaves out the kick and the switch charge, which need the integrator's transient. The project rows model_step_low and model_step_high hold every step between 0.5 and 1.5 mean steps, so a lost, stuck or mis-sized CDAC bit fails. The fault cdac_bit4_units draws bit 4 from the 8-unit group, and the transfer then falls by about nine mean steps at code 16 (step_min_ratio -9.0 at tt).

## Latches and integration settings

### Why 8b9fe19 lost its trim code and VZ

The clean-clone CI run of 8b9fe19 failed four runs (Logic, phases and drivers, above). The cause is numerical: within one time step the simulator took a latch's other stable state as the solution. Trim samples 11 and 16 were rerun alone on 8b9fe19 (`python3 benches/trim.py` with the SIGNOFF_ variables of a `signoff sim signoff/coeta.toml trim --corner tt --samples 16` folder, the header's `.option seed` set to 11 and 16, refgen extracted, 2026-12-24) with the latch nodes saved, and gave the CI figures exactly:

| Run | Time point | What moved, in one step |
|---|---|---|
| sample 11, 0 C, code 260: OUT 0.684782 V | 16.181 us to 16.186 us, 0.93 us after the falling clock edge of period 0 | the seven bits at 0 all went to 1; bit 0's storage node rose from 0 V to 1.10 V, and lat_en_n stood at 2.07 V, above the supply |
| sample 16, 27 C, code 256: OUT 0.526405 V | 16.151 us to 16.157 us, 0.89 us after that edge | B8 and its storage node fell from 1.80 V to 0.08 V and 0.17 V with lat_en at 0 V and TQ8 at 1.80 V, then rang about 0 V (5, -9, -3 mV) |

Both jumps sit on phasegen's first delayed edge, with the latch closed and every input still, in a 5 ns to 6 ns step; no device in the latch can move a node that far that fast. The trim deck already ran Gear, at trtol=3. The line (tt) and codes (slow_cold) failures are the same kind of jump (design review, D1).

ngspice's truncation check scales a capacitor's charge tolerance with max(|q|, chgtol), and a minimum latch node holds less than the default chgtol of 1e-14 C. Gear with trtol=1 and the default chgtol still let the new trim latch jump in the latch bench (below): at tt, bits took the new TQ code with LAT closed, 1.65 us into periods 3 and 10, each within one 5.9 ns step, and code_errors was 2. With chgtol at 1e-15 or 1e-16 no latch moved outside LAT.

### Integration settings of the whole-macro decks

benches/macro_settings.inc sets `method=gear chgtol=1e-15`; trtol stays at the 1 that the XSPICE devices force. The four failing runs, rerun on 8b9fe19 with these settings (refgen extracted, 2026-12-24; trim samples through benches/trim.py with TRIM_SETTINGS at trtol=1, Gear and chgtol=1e-15), kept their code and VZ at every time point:

| Run on 8b9fe19 | Code at the CDAC and VZ | Figures |
|---|---|---|
| line, tt | 256 throughout; VZ high only in periods 16 and 17 | reg_mv_per_v 0.499 (CI 186.77) |
| codes, slow_cold | 0, 256, 511, each taken inside LAT; VZ as above | OUT(256) 0.60711 V, ratio0 0.8881 (CI 0.5890 V, 0.9152) |
| trim, sample 11 | 256, 260, 260, 256, 254 in its five conversions | error_0c_pct -0.039, error_70c_pct 0.252, dem_off_pct 0.213 |
| trim, sample 16 | 256, 279, 279, 256, 302 | error_0c_pct -0.060, error_70c_pct 0.217, dem_off_pct 0.258 |

With Gear alone, line at tt gave 0.3156 mV/V and codes at slow_cold OUT(256) 0.60708 V, both with the right code. The cost is in time points: line at tt on 8b9fe19 took 44,349 rows with the trapezoidal rule (CI settings), 53,040 with Gear and 76,464 with Gear and chgtol=1e-15, about 45% more than Gear alone. The trim samples went from about 7,300 to 15,000 points a conversion. On this build with the new latches and the trim bench's earlier settings (trtol=3, Gear, default chgtol), samples 11 and 16 (benches/trim.py run alone as above, 2026-12-24) held their code in all five conversions, with VZ high only in periods 16 and 17: sample 11 gave trim_code 247, error_0c_pct -0.070, error_70c_pct 0.273, dem_off_pct 0.215; sample 16 trim_code 248, -0.100, 0.239, 0.272. The trim bench now runs the trapezoidal rule at trtol=3 with chgtol=1e-15 (benches/trim_settings.inc): on 8b9fe19 it kept samples 11 and 16 right (0 C errors -0.04% and -0.06%, `python3 benches/trim.py` run alone as above), and on this build samples 1 and 2 at tt held their codes and VZ in every conversion, within 60 uV of Gear at the same chgtol, in about 60% of Gear's time (`signoff sim signoff/coeta.toml trim --corner tt --samples 2`, 2026-12-24).

### REF step latch (phasegen)

VZ was a NAND SR latch gated by P1R. It is now a D latch of clocked inverters: the input inverter takes VCMZ_EN while P1R is high, a clocked inverter on the opposite phase holds it while P1R is low, and a NOR in the loop clears it while CLR is high. P1R_N leads P1R by one inverter, so while the two overlap only the PMOS halves (P1R rising) or only the NMOS halves (P1R falling) of input and feedback conduct, and neither edge has a fight. VZ and VZ_N are buffered from the storage nodes. VZ still changes only after P1R rises, one delay after CLK.

### Trim latch (swdrv)

The transmission-gate latch shared one 0.42/1 enable pair across nine latches (about 95 fF), held its state through a 0.42/2 feedback gate that beat the input NMOS when writing a 1, and had the CDAC switch gates on its storage nodes. Each bit is now a clocked-inverter latch like VZ, with its own enable pair made from one shared line (tlat_n, a 1.68/0.84 inverter after the LAT/PD NAND), so en_n lags en by one lightly loaded inverter; B and B_N are buffered from the storage nodes. The latch is still open while LAT or PD is high, so the code changes only inside LAT or in power-down. Ports and net names at the coeta level are unchanged.

| Latch bench, schematic, 2026-12-24 | tt | slow_cold | fast_hot |
|---|---|---|---|
| code_errors | 0 | 0 | 0 |
| lat_overlap_ns, larger of opening and close, bits 0 and 8 | 0.56 | 0.81 | 0.44 |
| write_open_ns, LAT rising to B0 | 5.43 | 7.70 | 4.25 |
| write_data_ns, TQ0 inside LAT to B0 | 4.50 | 6.70 | 3.30 |
| idd_pd_na, phasegen, swdrv and CDAC in power-down | 0.543 | 0.436 | 0.884 |
| Wall time, three runs sharing eight cores with other work | 3.7 min | 3.0 min | 2.9 min |

The overlap is set by the close, where en_n rises through a 0.84/1 PMOS; with a 0.42 NMOS on en it was 0.86 ns at slow_cold. The phases deck meets phase_order and trim_latch_order at tt, slow_cold and fast_hot with the new blocks (schematic, 2026-12-24). Every new device is L = 1 um, like the rest of swdrv and phasegen. The old phasegen and swdrv in the same latch deck at fast_hot drew 0.895 nA in power-down against 0.888 nA (both at a 50 ns step bound), so the powerdown figure should move by about 0.01 nA or less. The powerdown bench at fast_hot on this build (`signoff sim`, 2026-12-24, refgen extracted) gave idd_na 0.613 and sum_min_v -0.0201 V (sum_min_p15_v -0.0053, sum_min_p17_v -0.0053, sum_min_rst_v -0.0201), against 0.642 nA to 0.693 nA for the earlier window and design (powerdown, above).

The whole macro with the new latches and settings (schematic with the extracted refgen, `signoff sim`, 2026-12-24) met every row that the two runs judge:

| Run | Figures | Wall time |
|---|---|---|
| wake, tt | cycles 33, vout_v 0.59901, error_pct 0.00016, ripple_mv 0.2241, idd_ua 3.0735, sum_min_v -0.01665, period_us 30.518, hold_move_mv 0.0079, holds 3, vcore_min_v 0.2555, sensor_y_v 0.1453, sensor_trip_v 0.3842, sensor_margin_v 0.2389 | 16.8 min, 92,048 time points |
| codes, slow_cold | read0 0.53918, read256 0.60713, read511 0.69565, ready_low 1.62, trim8_early 1.62, ratio0 0.88808, ratio511 1.1458, range_mv 154.63, step_mv 0.29739, step511_mv 0.39043 | 16.1 min, 91,588 time points |

Both ran beside two other simulations on a shared machine; the CI run of 91aabd7 took 8.8 to 10.2 min for wake and 8.9 to 9.5 min for codes.

### Latch bench

benches/latch.sp, written by scripts/gen_latch_bench.py, runs swdrv, phasegen and the CDAC with its switches on stand-in enables for 27 periods, with LAT in every period. TQ moves before LAT, inside it, and 20 ns before and after its close; PD rises at a clock edge, and RST_N (PDQ high and TQ at 256 at once) before, inside, at and just after the close of LAT; every bit is written both ways, and VDD steps by 0.18 V or 0.36 V in three holds. The deck reads the code on B and B_N and on the CDAC's bottom plates, and VZ, late in each period, and checks that none of them moves from the close of LAT until LAT_N (or P1R_N) starts to fall again. With the old phasegen and swdrv it also gives 0 errors at fast_hot. Its planted fault, tests/faults/trim_latch_neighbour_tq.patch, wires bit 3's latch to TQ2; applied to a copy of this build, the bench gave code_errors = 11 at tt, slow_cold and fast_hot (2026-12-24).

### What the default chgtol lets through

The latch bench at tt with Gear, trtol=1 and the default chgtol gave code_errors = 7 over its 27 periods (schematic, rerun with every node saved, 2026-12-24). Each jump in it was a write about 80 ns early: at 98.18 us, 311.80 us, 525.43 us and 617.01 us the latches whose TQ differed from their stored bit all took TQ within one 6 ns to 8 ns step, with LAT at 0 V at both ends of the step and LAT rising 81 ns to 85 ns later. Each such step followed steps of 50 ns to 70 ns, which points to a retry after a rejected step that had reached LAT's opening edge; ngspice does not report rejected steps, so this was not seen directly. The charge check lets the jump through because its third divided difference spans the long steps before: a 1.45 V jump of a 5 fC gate charge in a 7.9 ns step after 65 ns and 70 ns steps gives a new step of 9.5 ns at chgtol=1e-14 (over 0.9 of the step, so accepted) and 6.7 ns at 1e-15 (rejected).

| Setting, latch bench at tt cut to 130 us | Jumps of bits 0, 1 and 8 with LAT low | Accepted and rejected points | CPU |
|---|---|---|---|
| Gear, trtol=1 | 2 | 2,977 and 999 | 35 s |
| Gear, trtol=1, chgtol=1e-15 (the decks' setting) | 0 | 4,725 and 1,731 | 37 s |
| Gear, trtol=1, step bound 60 ns | 0 | 4,357 and 975 | 29 s |
| Gear, trtol=1, reltol=1e-4 | 0 | 5,868 and 2,080 | 35 s |
| Gear, trtol=1, maxord=1 | 0 | 10,317 and 8,605 | 81 s |
| trapezoidal rule, trtol=1 | 5 | 2,177 and 654 | 19 s |
| Gear, trtol=1, with itl4=100, rshunt=1e12, gmin=1e-15 or the Sparse solver | 2 each | as Gear, trtol=1 | 28 s to 30 s |

An early write of the data that LAT is about to take would be harmless in the macro, where TQ settles long before LAT opens, but the jumps of 8b9fe19 and of wake at trtol=3 were not of this kind. The 60 ns bound and reltol=1e-4 were tried on this bench alone, not on the whole-macro decks, so the decks keep Gear at chgtol=1e-15.

### Cheaper settings tried on this build

Each run below is a copy of a `signoff sim` run folder of commit a10cdfc (2026-12-25), rerun with plain `ngspice -b` and `rusage all`: the latch bench at tt whole (schematic), and wake at fast_hot cut to 0.7 ms (23 periods, refgen extracted). None of them is taken, and the decks keep Gear at chgtol=1e-15.

| Setting | Latch bench at tt, code_errors | Wake at fast_hot to 0.7 ms: accepted and rejected points, analysis time |
|---|---|---|
| Gear, chgtol=1e-15 (the decks' setting) | 0 | 25,943 and 8,166, 250 s |
| Gear, default chgtol | 7 | 17,853 and 4,741, 165 s |
| Gear, default chgtol, a 20 fF MIM capacitor on each storage node of the trim and VZ latches | 4 (write delays 8.8 ns and 7.9 ns against 3.9 ns and 4.4 ns) | |
| Gear, chgtol=2e-15 | 2 | 23,133 and 6,810 |
| Gear, chgtol=3e-15 | 0 | 21,800 and 6,347 |
| Gear, chgtol=5e-15 | 0 | |
| Gear, chgtol=1e-15, 0.2 us bound | | 22,719 and 8,039, 253 s |

The errors do not fall steadily with chgtol (2 at 2e-15, none at 3e-15 and 5e-15), so no setting between 1e-15 and the default is shown safe by one bench, and the default chgtol would take a third off the whole-macro decks only if their latches held. The extra capacitance does not cure it: the jumps are Newton solutions that land on a latch's other state, and 20 fF at a 6 ns step is still weak against the latch's own gain. In the wake run at the decks' setting about 80% of the accepted points lie in the first microsecond after each clock edge, which holds phasegen's delayed edges and where steps fall to 10 ps to 50 ps; between the edges the 0.1 us bound holds. The analysis times of chgtol=2e-15 and 3e-15 (496 s and 558 s) are left out: the machine had slowed meanwhile, and a rerun of the decks' setting half an hour after the first took 590 s for the same 25,943 points.
