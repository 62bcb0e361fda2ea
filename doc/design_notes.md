# Design notes

Each entry is a failure met while the first complete Coeta was built, with its cause and its fix. Figures are from schematic simulations at the corner named.

## Core (refgen)

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped at ss with "Pclm is not positive" for the unit PMOS | The kit's narrow long bin (W under 0.55 um, L of 8 um or more, and pfet_01v8 of W = 1 with L above 6) has a negative pclm at ss | Units are 1.5/12; narrow devices stay at L of 7.9 um or less |
| Devices above L = 20 um found no model | The models have no bin above 20 um | Long devices are drawn as series devices |
| The loop bench broken at the amplifier input gave an unstable open loop | A second path through VG and the other input stayed closed | The loop is broken at the amplifier output, across one resistor segment, by Tian's method |
| The first phase-margin script had the wrong sign | The current-injection ratio was taken the wrong way round | With current injected on the PGATE side, the ratio is +i_r/i_f; the tests cover the sign |
| Phase margin of the core loop was 48 degrees at tt | The loop amplifier's tail was too strong for its Cc | Tail halved (W = 0.6 um), 63 degrees at tt, 54 at fast_hot |
| The first start-up sensor injected current in normal operation at ff | Its threshold followed absolute Vth, from about 0 at tt and ss to above nominal at ff | The sensor compares a 0.42/16 copy of the unit current with a small replica of M6 driven from VCORE |
| PD release took 241 us to settle | DA rose to 1.6 V in power-down and the amplifier slewed it back at 6 mV/us | An lvt diode clamp from DA to VG; 155 us |
| PD release in the whole macro took 311 us at tt (startup bench) | The SU pulse held PGATE low for two whole cycles and drove VCORE to 1.7 V, which then slewed back | SU acts only through the start-up sensor, so it stops once the core passes a fifth of its current: 250 us at tt |
| PD release took 342 us at slow_cold (startup bench), against 300 us | The plain precharge switch pulled VCORE to 0.06 V at cycle 2, the injector and SU drove DA into its clamp, and VCORE sat 21 mV low until DA left the clamp, when it snapped back; it did not creep | A current-limited precharge (Logic, phases and drivers) |
| The noise stretch row is missed, 28.7 uVrms against 15 | The flicker noise of the unit PMOS gives 35 uV at VCORE | Open: the units need about four times their gate area, which changes the loop compensation |
| core_startup missed on the merged design: 387 us after the 50 us ramp at tt, 326 us after the dip at fast_hot, and no settling within the window after the ramp at slow_cold (startup bench, clean-clone CI run of e44ee95, refgen extracted) | Two things together. The measurement read VCORE at the sampling edge, where the core still carried 1.1 to 1.5 mV of the Cs kick in sampling periods and none in the periods that take no sample, so a 0.1% band judged the sampler and never closed. The residue was that large because the extracted refgen coupled VCORE 35 fF to the branch A drain: each kick (0.76 V to 0.27 V) moved DA by about 11 mV and the loop, at about 10 kHz, took most of the phase to recover. A scratch run of refgen with an ideal Cs switch gave no residue with the schematic and 1.3 mV with the extracted netlist | VCORE takes the outer track of each channel with a rail beside it (Layout), which leaves 4 fF from VCORE to PGATE and none to DA, and the measurement reads the core at the end of phase 2, with Cs off VCORE for half a period, and prints the residue at the sampling edge (kick_residue_mv) apart. Startup bench, tt, extracted refgen: 209 us with the old reading and 204 us with the new, residue 0.73 mV. The residue stays above the architecture's 50 uV budget; it is the same in every sampling period, so the trim takes it out, and the accuracy rows carry its drift |
| LVS could not match the resistor segments (found on a one-segment layout drawn by Magic's generator, w = 0.35, l = 10) | Magic draws and extracts a 0.35 um body as sky130_fd_pr__res_high_po_0p35, which netgen keeps apart from sky130_fd_pr__res_high_po | Rptat, Rout and the amplifier's segment are netlisted as res_high_po_0p35 with l = 10. In the model set that signoff loads, that device is res_high_po at w = 0.35, so VCORE0 stays at 0.76127 V and tc at 30.0 ppm/C (tc bench, schematic, tt) and no segment count changed. The kit's separate 0p35 model, about 7% higher at l = 10 um, is not the one simulated |
| The tc, loop and noise benches loaded PGATE with two gates | They stood in for biasgen | The benches instantiate biasgen (PD low, fed through a 0 V sense source so that the printed core current stays the core's own) with the wire loads of analog/coeta.sp, 100 fF on PGATE and 200 fF on VCORE beside Cs. Loop phase margin 61.5, 69.7 and 52.0 degrees at tt, slow_cold and fast_hot (loop bench, schematic), against 53.6 at fast_hot before |

## Layout

refgen is drawn by layout/refgen.tcl, which Magic runs in batch from build/layout (`make layout`). The script places the kit's own device generators and draws the straps between them. It writes build/gds/refgen.gds and the .mag cells beside it, and neither is committed. `make layout-png` redraws doc/refgen_layout.png from the GDS.

![refgen layout](refgen_layout.png)

The devices sit in rows. Every contact that carries a net is a pin, which drops on metal2 to its net's metal3 track in the channel below its row (the switch gates drop up to the channel above). Tracks are assigned by left edge within each channel. VCORE takes the outer track of its group and the rails the tracks next to it, so a rail lies between VCORE and the core's nets and between the rails and the rotation lines. A net that reaches more than one channel, and every port, also has a vertical metal2 spine on the left of the block. The generator rings of one row abut, so one tap serves the row, while the small devices keep rings of their own.

| Group | Arrangement |
|---|---|
| 16 units and their 48 switches | 4 by 4, each 1.5/12 unit with its A, B and C switches (4/0.5) to its right, in the pattern 0 8 4 12 / 10 2 14 6 / 5 13 1 9 / 15 7 11 3 from the bottom row, inside a ring of 24 dummy units (units alone, since each dummy is simulated in the extracted netlist) |
| M1 and M2 | one row of eleven 80/2 devices, each two fingers of 40 um, M1 at the centre and a dummy at each end |
| Rptat, Rout and the amplifier's segment | one array of 184 res_high_po_0p35 segments (w = 0.35 um, l = 10 um), the amplifier's segment next to the left dummies, Rout's 50 spread evenly through Rptat's 129, two dummies at each end |
| M6, amplifier, clamp, start-up and power-down devices | one row of nfets and one of pfets, each device in its own ring |
| Cc (22 by 22 um) and the start-up capacitor (10 by 10 um) | MIM at the right of the nfet row, beside the amplifier, with the 42 um tall core pair between them and the resistor array |

| Layer | Use |
|---|---|
| li, metal1 | the generators' own contacts and rings |
| metal2 | drops from pins to tracks, and the spines |
| metal3 | channel tracks, and the bottom plates |
| metal4 | the top plates' straps |

| Port | Index | Description |
|---|---|---|
| VDD, VSS | 1, 2 | supply and ground; VSS is the substrate |
| PD, PD_N | 3, 4 | power-down and its complement |
| SU | 5 | start-up pulse |
| SA_N0 to SA_N15 | 6 to 21 | rotation switches to branch A (DA), active low |
| SB_N0 to SB_N15 | 22 to 37 | rotation switches to branch B (VG), active low |
| SC_N0 to SC_N15 | 38 to 53 | rotation switches to branch C (VCORE), active low |
| VCORE | 54 | core output |
| PGATE | 55 | gate line of the units, for biasgen |

All 55 ports are labelled on their spines at the lower left edge of the block, and their index follows the `.subckt` line of analog/refgen.sp. Their order along the edge differs, since the spines are ordered to shield the core: the core's own nets lie nearest the devices, then VDD, VCORE and VSS, then PD, PD_N and SU, and the 48 rotation lines lie outermost. Every dummy has all its terminals on its rail. Magic's extraction reports each of them as a device missing a terminal (28 warnings), and LVS drops them.

The results below come from `signoff run signoff/refgen.toml` and from the macro benches with refgen's `layout` key in signoff/coeta.toml (`signoff sim`), on the layout before VCORE moved to the outer tracks, except the wiring and loop rows, which were rerun on the current layout.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| DRC errors, KLayout and Magic | 0 | | | refgen.toml drc |
| LVS | match, 142 devices and 81 nets after merging | | | refgen.toml lvs |
| Area | 39,374 um2 | | | refgen.toml |
| Wiring capacitance | 3.00 pF in all; VCORE 130 fF, PGATE 301 fF, DA 305 fF, VG 308 fF (2.99 pF and 151, 296, 301 and 299 fF before VCORE moved to the outer tracks) | | | build/extracted/refgen.spice |
| tc (ppm/C) | 25.5 | 12.4 | 48.7 | tc bench, extracted, refgen.toml and coeta.toml alike |
| VCORE at the corner's own temperature, mean of the 16 states | 0.76130 V | 0.77183 V | 0.75448 V | tc bench, extracted |
| Core loop phase margin | 59.5 deg at 11.5 kHz | 67.8 deg at 7.3 kHz | 50.1 deg at 17.6 kHz | loop bench, extracted, after VCORE moved to the outer tracks (60.4, 68.5 and 51.3 before) |
| Noise, 0.1 Hz to 10 Hz at OUT (an estimate from .noise) | 28.7 uVrms | | | noise bench, extracted |
| Whole macro from power-down release (wake bench as committed, `tran 20n`) | READY at cycle 32, OUT 0.59615 V, 0.016% from settled at READY, ripple 0.337 mV, 2.95 uA, lowest SUM -0.018 V | | | wake bench, extracted refgen |
| fast_hot at 1.62 V (the crossing of fast and hot with low supply) | | | tc 48.7 ppm/C, phase margin 51.4 deg | tc and loop benches, extracted, `--at vdd=1.62` |

The extracted refgen costs no simulation time in the macro. The first 0.3 ms of the wake deck at tt took 113 s with it and 118 s with the schematic refgen, run one after the other on the same machine.

Against the schematic, the extracted tc is lower by about 4.5 ppm/C at every corner (30.0, 17.2 and 52.7 ppm/C in the schematic). The device sizes agree exactly. A scratch run of the schematic with M1 and M2 split into two fingers of 40 um, as drawn, gave 51.7 ppm/C at fast_hot, so the split accounts for 1 ppm/C of the difference. Operating points at fast_hot (state 0) agree within 35 uV at 0 C, while at 70 C the drop on Rout is 0.05% lower in the extracted netlist and VCORE 0.19 mV lower; the cause of that is not traced.

| Failure | Cause | Fix |
|---|---|---|
| 120 via2 spacing and 720 metal2 spacing errors in both decks | Each dummy switch drops its gate and its source to VDD 0.395 um apart, and their two via2s on one track were too close | Pins of one net closer than 0.6 um on a track share one long via2 |
| Metal3 area errors at the two capacitor top-plate pins | The metal3 of the via3 and via2 stack was 0.42 by 0.33 um, under the 0.24 um2 minimum | That metal3 pad is 0.52 by 0.52 um |
| VCORE coupled 17.8 fF to SC_N15 and 65 fF to PGATE, VG 32 fF to rotation lines, and the loop phase margin fell to 48.7 degrees at fast_hot (loop bench, extracted) | The spines stood in port order, so VCORE lay between SC_N15 and PGATE and the core's nets beside the rotation lines | Spines ordered to shield the core, rails first on each track group; VCORE now sees 5.7 fF of rotation lines and the margin is 51.3 degrees |
| The Cs kick on VCORE moved the branch A drain by 11 mV and left VCORE 1.1 mV low at the sampling edge (startup bench, tt, clean-clone run of e44ee95) | Tracks were assigned by left edge with only the rails placed first, so VCORE ran beside DA in the unit-array channels: 35 fF | VCORE goes first in each track group, on the outer track (the lowest of an up group, the highest of a down group), and the rails next. VCORE to DA is now under 2 fF and to PGATE 4.2 fF (build/extracted/refgen.spice); tc 25.5, 12.4 and 48.7 ppm/C, DRC clean and LVS matched (`signoff run signoff/refgen.toml`, SIGNOFF PASS) |
| Magic's interactive DRC flags the abutted rings of a unit row ("can't abut or partially overlap between subcells") | The rings of neighbouring generator cells overlap exactly | None needed: the sign-off runs Magic's rules on the flattened GDS, which is clean; listed so that you are not surprised by it |

## Bias and OTA

| Failure | Cause | Fix |
|---|---|---|
| A pfet_01v8 input pair left no tail headroom at 1.62 V | Its Vsg is 1.0 V to 1.1 V at 50 nA to 100 nA | pfet_01v8_lvt pair with its body at VDD |
| Every configuration settled with OTAOUT at VDD | INN and INP were swapped on the mirror | INN on the diode side |
| Bench DC paths of 1 TOhm left OTAOUT at 0 V | They were weaker than switch leakage and gmin | 10 GOhm paths, whose corner lies near 1 Hz |
| OTA gain was 70.4 dB at tt | L = 2 for the pair and load | L = 4, about 75 dB |
| Phase margin 58.6 degrees at fast_hot with 1.6 pF and 250 kOhm | The zero sat too high | 1.9 pF and 400 kOhm, 71 degrees or more at every corner |
| The OTA bench gave 0.56 uA and 66 degrees after the core's unit changed to 1.5/12 | biasgen and the bench still mirrored a 2/8 unit | biasgen and the bench use the core's own unit and, in the bench, the core itself |
| OUT at code 511 was 2% below the capacitor ratio at slow_cold (codes bench, 0.6699 V against 0.6836 V) | Not the OTA's output range: its DC gain is 77 dB at the 1.07 V that OTAOUT reaches and stays above 70 dB up to 1.45 V at slow_cold. The result read was the first after TRIM moved to 511. The trim latch moves the 511 unit cells from OTAOUT to REF just before the Ci reset and kicks SUM to -0.14 V. The OTA then slewed at 0.08 V/us (150 nA into 1.9 pF), while the unused cells coupled 45% of SUM's swing back into REF and VCM. At the end of the reset SUM stood 45 mV to 49 mV above REF, and that charge on the unused cells (about 0.23 pC) went into Ci | Tail 300 nA and output stage 550 nA (the same 0.9 uA), slew 0.16 V/us: SUM is within 5 mV of REF at the end of the reset and the first result at 511 is 0.07% below the capacitor ratio |
| VCM stood 49 mV low at the end of each Ci reset at code 511, slow_cold | REF's return from VSS takes up to 1.8 pC from VCM, and the diode-connected VCM device sources only its 200 nA bias, so VCM needed about 9 us to recover | A source follower from a replica pair pulls VCM up as it dips. biasgen draws 423 nA instead of 299 nA and VCM rises 4 mV to 0.326 V (schematic, 60 us transient of refgen, biasgen and the OTA, tt); the OTA draws 922 nA, as before |
| The ota bench measured its own integrator network (w = 1, l = 0.15 switches, lumped m= capacitors, an ideal 1 pF) | It was written before analog/integrator.sp and analog/cdac.sp existed | The bench instantiates both netlists, biasgen and the core, with the wire loads of analog/coeta.sp and the 1 pF gate device of the macro's bench |

The ota bench runs reset, integrate, REF step and hold at codes 0 and 511 and prints the least phase margin of the eight. With the real netlists the least stable case is the hold at code 511 at tt and fast_hot and the reset at code 511 at slow_cold. Its dc_gain_db is the low-frequency loop gain of that case, which in every case but reset is set by the bench's 10 GOhm DC paths, not by the OTA.

| OTA, schematic, ota bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| Least phase margin | 81.9 degrees (hold, code 511) | 80.2 degrees (reset, code 511) | 79.8 degrees (hold, code 511) |
| Crossover of that case | 192 kHz | 129 kHz | 257 kHz |
| Low-frequency loop gain in reset (the OTA's gain) | 75.4 dB | 75.3 dB | 75.2 dB |

## Logic, phases and drivers

A conversion takes 18 clock periods and exactly 16 samples, one in each rotation state. The rotation pointer steps at every rising edge, Cs samples VCORE in the high half and is emptied into Ci in the low half of periods 0 to 15. REF steps to VSS one phase delay d after the edge that starts period 16 and stays there through period 17, and the hold closes only in the low half of period 17, so the OTA has about a period and a half (45.8 us at tt, phases bench) to settle from the step. Period 16 samples too, but its sample is never integrated. The table gives the timing that a stand-in of the sequencer must copy.

| Period of a conversion | CLK high | CLK low |
|---|---|---|
| boundary (edge that starts period 0) | hold opens at the edge, REF returns to VCM at d, Ci reset closes at 3d, trim latch opens at 4d | |
| 0 | Ci reset closed and trim latch open until the falling edge, Cs samples | Cs into Ci (sample 1) |
| 1 to 15 | Cs samples | Cs into Ci (samples 2 to 16) |
| 16 | REF at VSS from d, Cs samples (not used) | nothing |
| 17 | REF at VSS | hold closed from d after the falling edge to the next rising edge |

The phase delay d is 0.44 us at tt (phases bench, schematic) and spans about 0.23 us to 0.9 us over the corners. The trim latch opens one delay after the Ci reset has closed, so a new code reaches the CDAC while SUM is tied to OTAOUT and both sit near VCM: the CDAC bottom plates then swap between two nodes at nearly the same voltage and move almost no charge. Opened before the reset, as in the first order, the swap moved up to 511 units from OTAOUT (near 0.9 V after a hold at code 511) to REF with Ci still charged, which took SUM to -0.187 V at fast_hot. The code still changes only inside the reset phase, and the latch closes about 1 ns before the reset opens at the falling edge, with the code long settled.

Wake-up counts from the rising edge that samples PD low (cycle 0). SU is high in cycles 1 and 2, the precharge runs in cycles 2 to 14, Ci is held in reset from cycle 0 to cycle 14, the first conversion runs in cycles 15 to 32 and READY rises at cycle 33. After RST_N is released with PD low, the reset synchroniser takes two edges and the next edge is cycle 0, so READY rises at the 36th rising edge after the release. Both counts are checked by the sequencer's self-checking bench.

| Event | READY |
|---|---|
| PD sampled low | cycle 33 |
| RST_N released, PD low | 36 rising edges after the release |
| PD high for one period while active | clearing period, then cycle 0 at the edge that samples PD low, READY at cycle 33 |

Power-down entry is ordered so that the summing node never goes far below VSS. PD sampled high while active starts one clearing period: READY falls, sampling, the REF step, the hold and the precharge stop, and the Ci reset closes in the high half while the OTA is still powered and the core keeps rotating. The sequencer raises PDQ at the next edge. In phasegen the Ci reset also closes whenever PD is high, and the OTA and biasgen are powered down by PDD, which follows PD two ramp delays later on its rising edge and at once on its falling edge (879 ns after the reset closes at tt, phases bench). RST_N low skips the clearing period and powers down at once, and the phasegen order still empties Ci before the OTA is cut. Through power-down the summing node sits with OTAOUT at VSS instead of floating.

The d_cosim bridges work at the macro's own supply. The sequencer's outputs swing from VSS to {vdd} and its inputs switch at {vdd}/2, where {vdd} is the corner's supply, and every bench drives CLK, RST_N, PD, DEM_EN and TRIM at its supply. A bench that moves the supply (line, startup) scales its pin sources by the supply node, but the bridge levels stay at the corner's {vdd}.

| Failure | Cause | Fix |
|---|---|---|
| d_cosim hung at the first time step | ngspice's Icarus link carries one 32-bit word a port | The wrapper's output is three ports of 32 bits or less |
| A long starved stack gave almost no delay | Its channel charge dumped into the output when the switch closed | Four devices of 0.42/7.9 with the switch at the output end and an MIM load of about 190 fF |
| Slow edges drew crowbar current | Ordinary inverters read slow nodes | Each slow node feeds a starved stage or a reader with L = 4 um |
| Ci was never reset in the whole macro | The top level named the reset phase's complement RST_N, which ngspice, blind to case, joined to the macro's RST_N pin | The phase nets are CIRST and CIRST_N at the top level |
| The first result after wake-up was 3.1% high at tt (wake bench) | The OTA leaves power-down saturated, with its second-stage gate near 1.1 V, and needs about 20 us to recover, more than one reset phase | The sequencer holds Ci in reset from cycle 0 to cycle 14 as well as in period 0 |
| The phase delay d spans 0.24 us (fast_hot) to 0.97 us (slow_cold) | MIM and MOS corners move the ramp stages together | Accepted: every gap stays above 240 ns and 3d under 5 us |
| The logic ran at 1.8 V at every corner, so at 1.98 V every PMOS that read a high sat at 0.18 V of Vsg | The bridges had fixed levels and the benches drove their pins at 1.8 V | Bridges at {vdd} and {vdd}/2, pins at the bench's supply |
| OUT overshot by 0.86 mV at the hold and the ripple was 1.64 mV at slow_cold (first build, wake bench at 20 ns) | The hold closed 14.4 us after the REF step, with OTAOUT still 1.13 mV away | 18-period conversion, REF at VSS through periods 16 and 17; see the results below |
| The precharge pulled VCORE to 0.06 V at cycle 2, the start-up sensor fired and PD release took 342 us at slow_cold (first build, startup bench) | A plain switch tied OUT, Ch and the load (3.2 pF at 0 V) to VCORE | A 3.6 MOhm res_high_po string in series (64 segments of 0.35/50, tau about 12 us); VCORE now dips to 0.62 V at cycle 2 and Y stays below 0.03 V (startup bench, tt) |
| PD for one period at cycle 40 left the summing node at -0.26 V through power-down (first build, tt); from the hold it would reach about -0.53 V | Nothing emptied Ci at entry, so OTAOUT and VCM fell with Ci still charged | Clearing period in the sequencer, Ci reset closed in power-down and the OTA cut one ramp delay later; see the results below |
| The wake bench's summing node went to -0.88 V at slow_cold and -0.69 V at fast_hot in the first microsecond, before PD release | The operating point at t = 0 is solved with the sequencer's outputs undefined (half the supply), and comes out partly active with OTAOUT high; RST_N then powers the macro down with Ci charged | The Ci reset closes whenever PD is high and PDD cuts the OTA one ramp delay later, so an entry by RST_N is ordered (-0.014 V at slow_cold); the remaining dip at fast_hot comes from the undefined operating point, so the wake figure counts from PD release and the powerdown bench judges the entries |
| OUT fell by 39 uV a period at fast_hot with gmin at 1e-15 S (wake bench and droop bench), 0.62 mV a conversion, and the ripple reached 1.00 mV | Subthreshold leakage of the clear switch (one 0.42/0.3 NMOS from OUT to VSS), about 4 pA at ff, 70 C | Two 0.42/4 NMOS in series; the droop bench then gives -3.5 uV a period at fast_hot |
| The held OUT drifted by -37 uV a period at slow_cold and +5 uV a period at tt (wake bench, 0.1 us, reltol=1e-3) | ngspice's gmin (1e-12 S) across every junction, not leakage; see the drift note below | gmin=1e-15 in benches/macro_settings.inc |
| wrdata wrote no column for `-i(vrepd)` | wrdata takes a leading minus as something other than a vector | The bench forms `let inj = -i(vrepd)` first |
| Trim samples 2 and 15 of 20 stopped in their first conversion because VZ rose before period 16 (trim bench, tt, trapezoidal rule at 0.2 us, clean-clone run of e44ee95, extracted refgen) | Numerical, not the latch. Rerun alone, sample 2 shows the latch's outputs jumping from 0 V and 1.8 V to 0.89 V and 0.48 V within one 10 ns step at 305.55 us (period 10), with set and clear both at 1.8 V and P1R low; VZ then reached 2.00 V, above the supply, until P1R's clear pulled it back 80 ns later. Since the previous edge the trapezoidal rule had left a point-to-point ringing of about 0.5 mV on the latch and its inputs. The same sample and circuit with Gear integration at 0.2 us, or the trapezoidal rule at 0.1 us, keeps the latch at rest: its low output rises by at most 15 mV and set stays above 1.72 V. The latch starts cleared from the operating point, where P1R is high and VCMZ_EN low | Gear integration in the trim bench's settings (`.option method=gear` in benches/trim_settings.inc, whatever step it takes); samples 2 and 15 then run through, see the results below. No circuit change |
| SUM fell to -0.187 V at code 511 at fast_hot, 13 mV from the limit (codes_change bench, schematic, first order) | The trim latch opened at 2d, before the Ci reset at 3d, so 511 CDAC units moved from OTAOUT, near 0.9 V after the hold, to REF with Ci charged | The trim latch opens at 4d, one delay after the reset closes; the lowest SUM is now -0.057 V, at the hold that follows |
| An entry by RST_N cut the OTA only 278 ns after the Ci reset closed at fast_hot (phases bench), less than the about 0.4 us the reset needs to empty Ci | PDD followed PD through one ramp delay | PDD follows through two ramp delays, 529 ns at fast_hot; SUM stays at -0.020 V for an entry by RST_N in the hold (powerdown bench) |

### Drift of the held output

The first build showed OUT falling by 37 uV a period at slow_cold between holds, which alone took 0.6 mV of the ripple budget. The drift was traced on benches/droop.sp, which holds the integrator's own hold, clear and precharge switches, Ch and the 1 pF gate load, with a stand-in for OTAOUT and a kicked VCORE. It runs each case three times in one deck.

| Run (droop bench, schematic, this build's clear switch) | tt | slow_cold | fast_hot |
|---|---|---|---|
| reltol=1e-3, 0.1 us, gmin 1e-12 S | +6.27 uV a period | +2.55 uV a period | +7.01 uV a period |
| reltol=1e-4, 20 ns, gmin 1e-12 S | +6.27 uV a period | +2.55 uV a period | +7.02 uV a period |
| reltol=1e-3, 0.1 us, gmin 1e-15 S | -0.019 uV a period | -0.006 uV a period | -3.54 uV a period |

At slow_cold the charge check puts the junctions' gmin current into OUT at 0.24 pA (two PMOS junctions at VDD - OUT, three NMOS junctions at OUT), against 0.27 pA taken from the 3.2 pF on OUT by the drift (0.60 pA against 0.66 pA at tt), so the drift on the reduced deck is gmin and no tighter tolerance changes it. In the whole macro the same setting removes the larger drift: the wake bench at slow_cold gave -36.7 uV a period with gmin at 1e-12 S (its operating point needed source stepping) and -0.053 uV a period with gmin at 1e-15 S, and the ripple fell from 0.82 mV to 0.19 mV. The drift at slow_cold and tt is numerical, so gmin=1e-15 is a setting of every whole-macro deck. It also keeps gmin's current out of the power-down current.

At fast_hot the drift is physical. With gmin at 1e-15 S the whole macro still lost 39 uV a period (wake bench) and the droop bench 39.4 uV a period, and removing one switch at a time on the droop bench found the clear switch: a single 0.42/0.3 NMOS from OUT to VSS leaks about 4 pA at ff, 70 C with its gate at VSS. Two 0.42/4 devices in series leak about ten times less.

| Clear switch (droop bench, fast_hot, gmin 1e-15 S) | Drift of OUT |
|---|---|
| none | +0.93 uV a period |
| one 0.42/0.3 (first build) | -39.4 uV a period |
| one 0.42/2 | -14.3 uV a period |
| two 0.42/2 in series | -7.3 uV a period |
| two 0.42/4 in series (this build) | -3.5 uV a period |

### Start-up sensor margin

The wake bench prints the margin between the start-up sensor node Y (xref.y) and the injector's trip level in settled operation. Y is taken as its highest value under the Cs kick over the settled conversions. The trip level is the gate voltage at which a copy of the injector xs4 (nfet_01v8, 1/4) sinks 1 nA with its drain near PGATE (VDD - 0.75 V), found from a slow ramp of that copy's gate through the same run, so it follows the corner. 1 nA is a sixth of the loop amplifier's 6 nA tail; below it the loop absorbs the injection. The project row asks for 0.05 V, about a factor of five in the injector's current at 0 C.

### Results

All figures below are from the schematic of every block, refgen included, made with `signoff sim` one bench at one corner before refgen's layout and the OTA and trim changes of the Integrator section were merged in. They ran at 0.1 us with the default reltol and gmin=1e-15 (benches/macro_settings.inc) unless the row says otherwise. The README gives the figures of the merged design.

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| READY after PD release | wake | 33 cycles | 33 cycles | 33 cycles |
| Settled OUT at code 256 | wake | 0.5972 V | 0.6061 V | 0.5919 V |
| OUT at READY against settled | wake | 0.012% | 0.042% | 0.015% |
| Supply current, one conversion | wake | 2.94 uA | 2.47 uA | 3.71 uA |
| Ripple, settled conversions | wake | 0.22 mV | 0.20 mV | 0.33 mV |
| OUT movement over a hold after its first 2 us | wake | 0.015 mV | 0.009 mV | 0.002 mV |
| Lowest summing node from PD release | wake | -0.018 V | -0.015 V | -0.021 V |
| Start-up sensor node Y, highest under the Cs kick | wake | 0.222 V | 0.343 V | 0.136 V |
| Injector trip level (1 nA in a copy of xs4) | wake | 0.384 V | 0.439 V | 0.309 V |
| Sensor margin | wake | 0.163 V | 0.096 V | 0.173 V |
| Core settled after a 50 us ramp from 0 V | startup | 143 us | 143 us | 112 us |
| Core settled after a dip to 0 V | startup | 143 us | 143 us | 112 us |
| Core settled after a 1.5 ms ramp, from its end | startup | 56 us | 87 us | 56 us |
| Supply at which the core reaches 90% on the 1.5 ms ramp | startup | 1.14 V | 1.17 V | 1.08 V |
| Core settled after PD release | startup | 189 us | 189 us | 159 us |
| Lowest summing node, entry in period 15 | powerdown | -0.0055 V | -0.0060 V | -0.0047 V |
| Lowest summing node, entry in period 17 | powerdown | -0.0055 V | -0.0059 V | -0.0047 V |
| Power-down current, periods 100 to 110, CLK running | powerdown | 0.21 nA | 0.12 nA | 0.56 nA |
| Line regulation, 1.62 V to 1.98 V | line | 0.16 mV/V | 0.38 mV/V | 0.41 mV/V |

The 18-period conversion against the first build, both at slow_cold: the overshoot of OUT at the hold (here its movement over the hold after the first 2 us, as the OTA settles back) fell from 0.86 mV to 0.009 mV and the ripple from 1.64 mV to 0.20 mV. The first build's figures come from its wake bench at 20 ns with gmin at 1e-12 S, so they carry that run's drift of 37 uV a period too; with gmin at 1e-12 S this build gave 0.057 mV and 0.82 mV at slow_cold, so the conversion length alone takes the hold error from 0.86 mV to 0.06 mV and the rest of the ripple was the drift.

The startup runs at slow_cold and fast_hot were made before the clear switch became a long stack, which start-up does not involve; every other figure above comes from this build as committed. The power-down order in this table is the first one; the boundary and power-down orders of the current phasegen follow below.

### Boundary order and power-down delay

The trim latch now opens one delay after the Ci reset closes, and PDD follows PD through two ramp delays. An entry by PD empties Ci in the clearing period first, so the longer PDD delay matters for an entry by RST_N, which the powerdown bench makes inside the hold of a third conversion (RST_N fell at 143.7 periods in these runs, with the hold closed; the shorter bench of CI time takes it at 123.7). The table gives the figures of the schematic (phasegen and swdrv alone in phases; every block but refgen, which is extracted by Magic, in powerdown and codes_change), each bench run with `signoff sim` at one corner; phases runs at 20 ns, powerdown and codes_change at 0.1 us with gmin at 1e-15 S. Figures in brackets are the first order's, from the clean-clone run of e44ee95 (refgen extracted).

| Figure | Bench | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Phase delay d | phases | 438 ns | 880 ns | 268 ns |
| REF returns after the hold opens | phases | 439 ns | 883 ns | 255 ns |
| Ci reset closes after REF returns | phases | 842 ns | 1664 ns | 497 ns |
| Trim latch opens after the reset closes | phases | 416 ns | 814 ns | 230 ns |
| Trim latch closes before the reset opens | phases | 1.2 ns | 1.5 ns | 1.0 ns |
| Smallest gap between phases (now reset to latch) | phases | 416 ns (440) | 814 ns (853) | 230 ns (248) |
| phase_order and trim_latch_order | phases | 1 and 1 | 1 and 1 | 1 and 1 |
| PDD after the reset closes at an entry | phases | 879 ns (484) | 1755 ns (964) | 529 ns (278) |
| PDD release after PD falls | phases | 55 ns (42) | 84 ns (66) | 40 ns (31) |
| phasegen and swdrv supply, one conversion | phases | 95.8 nA (95.1) | 87.9 nA (87.6) | 106.3 nA (105.0) |
| Lowest SUM, entries by PD in periods 15 and 17 | powerdown | -0.0059 V, -0.0059 V | not run | -0.0053 V, -0.0053 V |
| Lowest SUM, entry by RST_N in the hold | powerdown | -0.017 V | not run | -0.020 V |
| Power-down current, periods 100 to 110 | powerdown | 0.23 nA | not run | 0.63 nA |
| Lowest SUM, first conversion at code 0 | codes_change | | | -0.089 V (-0.093) |
| Lowest SUM, first conversion at 511 after the change | codes_change | | | -0.057 V (-0.187) |

At code 511 the lowest SUM now comes at the hold that lifts OUT by the whole range (126.5 periods), not at the trim latch. codes_change ran at fast_hot alone, the corner where the kick was worst. The reset has had only 230 ns when the latch opens at fast_hot, less than the time to empty Ci, but SUM is then tied to OTAOUT through the reset switch and the OTA in unity gain holds it.

### VZ latch in the trim bench

The VZ latch is held by both NAND gates at the rails between P1R pulses, and every P1R with VCMZ_EN low clears it again, so a flip can last at most one period. Trim samples 2 and 15 stopped on a VZ flip that the integration rule made (see the failure rows above). Both run through with Gear integration at 0.2 us and this phasegen. Each ran alone through benches/trim.py, with the clean-clone run's header of its seed, refgen extracted, the other blocks schematic, two samples sharing the cores with other work.

| Trim bench, tt, Gear at 0.2 us, trtol=1 | Seed 2 | Seed 15 |
|---|---|---|
| Untrimmed error at 27 C, DEM on | -0.425% | -0.684% |
| Trim code | 265 | 270 |
| Error at 0 C after trim, DEM on | -0.071% | -0.080% |
| Error at 70 C after trim, DEM on | 0.261% | 0.235% |
| Untrimmed error at 27 C, DEM off | -1.840% | -1.079% |
| Trim code, DEM off | 293 | 278 |
| Error at 0 C after trim, DEM off | -0.109% | -0.082% |
| Error at 70 C after trim, DEM off | 0.230% | 0.236% |
| CPU time of the sample | 17.9 min | 17.6 min |

The errors after trim lie with those of the 18 samples that ran in the clean-clone run (-0.07% to -0.09% at 0 C, 0.24% to 0.26% at 70 C in samples 1, 3 and 4). Gear integration alone leaves a sample unchanged: seed 1's first conversion with the first phasegen gave 0.595559 V with Gear against 0.595600 V with the trapezoidal rule in the clean-clone run, and seed 2's gave 0.593909 V (Gear, 0.2 us), 0.593859 V (trapezoidal, 0.1 us) and 0.593918 V (trapezoidal, 0.2 us, with the flip).

The same seed is not the same mismatch draw once phasegen has more devices. ngspice draws the mismatch device by device in netlist order, and the devices added here come before the core, OTA and CDAC. With this phasegen and Gear, the first conversion at 27 C gave 0.592617 V for seed 1, 0.597450 V for seed 2 and 0.597421 V for seed 3, against 0.595559 V, 0.593909 V and 0.597116 V before. The operating point already differs before any phase has moved: for seed 1, VCORE at t = 0 is 0.75706 V against 0.76091 V, and SUM - REF is -1.414 mV against -1.293 mV. You compare trim samples across netlists by their spread, not seed by seed.


### Trim latch

Each trim bit passes a transmission-gate D latch in swdrv: an input gate, a storage inverter that drives B_N, an output inverter that drives B and closes the loop, and a feedback gate, eight devices a bit, with one enable inverter shared by the nine bits. The enable is unchanged, lat_en = NAND(LAT_N, PD_N), so the latch is transparent in the LAT phase and in power-down, holds otherwise, and follows TQ from power-up. The latch it replaces held the bit in a cross-coupled NAND pair behind two input NANDs and an inverter, with an output driver on each side, 22 devices a bit. Those devices sat idle between codes but were evaluated at every time point of every whole-macro transient, where device evaluation takes most of the run time. The new latch has 36% of the old one's devices and 42% of its gate area. The outputs need no drivers, since together they drive only the three minimum-size gates of one cdac_switch. The feedback gate is 0.42/2, so the loop stays weaker than TQ's path through the input gate during the enable inverter's delay, when both gates conduct. Every device is L >= 1 um and W = 0.42 um, inside the narrow-device rule of analog/phasegen.sp.

| Devices | Before | After |
|---|---|---|
| One trim bit | 22 | 8 |
| Trim latch, nine bits and enable | 202 | 78 |
| swdrv | 406 | 282 |
| Whole macro | 777 | 653 |

The latch passes the phases bench at every corner with the same timing as before (schematic of phasegen and swdrv, /work/runs/lean_latch/phases_CORNER). The codes figures stay within 0.14 mV of range and 0.0001 of ratio of the NAND latch's (whole macro, refgen extracted, the other blocks schematic, /work/runs/lean_latch/codes_CORNER, three runs side by side with other work on the machine). Figures in brackets are the NAND latch's: codes at commit 552707e, phases, powerdown and codes_change from the table in Boundary order and power-down delay.

| Figure (bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase_order and trim_latch_order (phases) | 1 and 1 | 1 and 1 | 1 and 1 |
| Trim latch opens after the reset closes (phases) | 416.1 ns | 813.7 ns | 229.9 ns |
| Trim latch closes before the reset opens (phases) | 1.2 ns | 1.5 ns | 1.0 ns |
| phasegen and swdrv supply, one conversion (phases) | 95.3 nA (95.8) | 87.8 nA (87.9) | 106.1 nA (106.3) |
| Trim range (codes) | 153.94 mV (153.9) | 154.66 mV (154.8) | 153.98 mV (154.0) |
| Trim step (codes) | 0.2966 mV (0.297) | 0.2974 mV (0.298) | 0.2967 mV (0.297) |
| OUT(0)/OUT(256) (codes) | 0.88765 (0.8876) | 0.88806 (0.8880) | 0.88761 (0.8876) |
| OUT(511)/OUT(256) (codes) | 1.14422 (1.1442) | 1.14582 (1.1459) | 1.14424 (1.1443) |
| OUT at codes 0, 256 and 511 (codes) | 0.531776, 0.599081, 0.685479 V | 0.539094, 0.607048, 0.695566 V | 0.526871, 0.593587, 0.679204 V |
| Wall time of the codes run | 15.2 min | 15.7 min | 16.1 min |
| Wall time of the codes_change run | 12.0 min | 12.4 min | 12.4 min |
| TRIM 0 to 511 with READY high, against two conversions earlier (codes_change) | 0.079 mV | 0.056 mV | 0.009 mV |
| Lowest SUM, first conversion at code 0 (codes_change) | -0.087 V | -0.085 V | -0.090 V (-0.089) |
| Lowest SUM, first conversion at 511 after the change (codes_change) | -0.051 V | -0.040 V | -0.057 V (-0.057) |
| Power-down current, periods 100 to 110 (powerdown) | not run | 0.132 nA | 0.560 nA (0.63) |
| Lowest SUM over the three entries (powerdown) | not run | -0.0122 V | -0.0201 V (-0.020) |

The wake bench at tt ran in 549 s of wall time and 52161 time points (/work/runs/lean_latch/wake_tt, whole macro, refgen extracted), against 813 s and 52203 time points for the same bench with the NAND latch, which ran alone. This run shared the machine with two other whole-macro runs of this work and with other simulations, at a one-minute load average of 3.0 to 8.1 on eight cores, so the saving per time point, about a third, is if anything understated. Every wake row was met at all three corners (/work/runs/lean_latch/wake_CORNER; slow_cold and fast_hot ran side by side with the slow_cold powerdown run).

| wake, whole macro, refgen extracted | tt | slow_cold | fast_hot |
|---|---|---|---|
| Settled OUT at code 256 | 0.599056 V | 0.607109 V | 0.593551 V |
| READY after PD release | 33 cycles | 33 cycles | 33 cycles |
| OUT at READY against settled | 0.011% | 0.026% | 0.013% |
| Supply current, one conversion | 3.074 uA | 2.582 uA | 3.880 uA |
| Ripple | 0.259 mV | 0.190 mV | 0.337 mV |
| Lowest SUM from PD release | -0.0167 V | -0.0122 V | -0.0201 V |
| Start-up sensor margin | 0.238 V | 0.197 V | 0.228 V |
| Time points | 52161 | 51816 | 54068 |
| Wall time | 9.1 min | 12.5 min | 12.8 min |

The trim bench, whose stand-in drives TQ through 2 kOhm, ran two samples at tt (/work/runs/lean_latch/trim_tt_s2, `--samples 2`, refgen extracted, the other blocks schematic, one sample at a time). Both ran through with VZ low and the hold closed in every conversion. The mismatch draws differ from earlier runs of the same seeds, since the netlist has fewer devices, so compare them by spread only.

| Trim bench, tt, schematic | Seed 1 | Seed 2 |
|---|---|---|
| Untrimmed error at 27 C, DEM on | -0.632% | -0.365% |
| Trim code | 269 | 263 |
| Error at 0 C after trim, DEM on | -0.066% | -0.139% |
| Error at 70 C after trim, DEM on | 0.290% | 0.222% |
| Error at 70 C after trim, DEM off (code 266 and 299) | 0.300% | 0.254% |
| Wall time of the sample | 5.9 min | 6.1 min |

The new latch kicks more than the old one, at two places, and neither reaches the CDAC. A one-latch deck set the two latches side by side, each with TQ through 2 kOhm, its enable from the same NAND (and inverter), and its outputs on a cdac_switch with 1 pF on the bottom plate (schematic, plain ngspice, /work/runs/lean_latch/kick).

| One latch, schematic (kick deck) | tt | slow_cold | fast_hot |
|---|---|---|---|
| TQ kick when the latch opens on a new code | 44 mV (13 mV) | 30 mV (10 mV) | 61 mV (16 mV) |
| Largest step of B or B_N at an enable edge with the code unchanged | 101 mV (2.7 mV) | 97 mV (1.4 mV) | 105 mV (3.5 mV) |
| Write delay, lat_en to B | 1.7 ns (2.4 ns) | 2.5 ns (3.5 ns) | 1.3 ns (1.8 ns) |

Figures in brackets are the NAND latch's, whose TQ kick comes when TQ moves, not at an enable edge. The kick into TQ is the input node's charge shared through the 2 kOhm drive, gone within nanoseconds, and TQ feeds nothing but the latch. The step on B comes from the feedback gate's channel charge when it turns on or off. B is back within 10 mV of its rail 3.3 ns to 4.2 ns after LAT_N starts to move, so at the closing edge the step overlaps the opening of the Ci reset, 1.0 ns to 1.5 ns after the latch closes. It leaves every CDAC switch in its state, since a 0.1 V step from a rail takes no switch near its threshold. Through the gate of one 0.42/0.3 switch (about 1 fF) it couples about 0.1 fC a bit into a bottom plate, which the conducting side of the switch holds at REF or OTAOUT; even nine bits' worth landing on Ci (about 18.7 pF) would move OUT by well under a microvolt, and it repeats every conversion. The TQ kick is back within 1 mV 5.1 ns to 6.5 ns after LAT_N starts to move. A 0.42/1 feedback gate gives 46 mV to 60 mV instead and writes as fast (kick deck, tt and fast_hot); it was not taken, because every bench above ran with the 0.42/2 gate and the step does not matter.

## Integrator and benches

| Failure | Cause | Fix |
|---|---|---|
| Trim samples 2 and 15 of 20 stopped in their 27 C conversion because VZ rose before period 16 (trim bench, clean-clone CI run of e44ee95) | The trapezoidal rule's ringing at 0.2 us, not the latch (traced in Logic, phases and drivers) | Gear integration in benches/trim_settings.inc, kept at trtol=3 (CI time); the bench still stops a sample whose VZ rises |
| signoff refused the integrator, which used the CDAC's unit-cell groups | Each listed block's file must stand alone | The integrator has its own groups of the same 2 um by 2 um cell |
| tests/test_trimcode.py failed after the CDAC and Ci groups became single kit instances (1 of 89, `make test` in the work tree, before any CI run) | measure/trimcode.py counted one unit cell for each kit instance and read no m | It counts m cells for an instance with m=N, and fails one whose mult differs from m or is not a whole number; tests cover both |
| The trim bench's first conversion from an operating point was 16 mV high | The operating point leaves the OTA saturated, as after power-down | The bench's stand-in holds Ci in reset for two periods before the conversion |
| The trim bench's stand-in drove its enables without their 2 kOhm | Its source nodes were named like the ports they fed (rst_en and RST_EN), which ngspice joins | The stand-in's source nodes are named drive_* |
| line and codes stopped at signoff's 20-minute limit under full load | Each is about 100 periods of the whole macro, 19 to 23 minutes with eight runs sharing the cores | Their benches allow 60 minutes, and line stops 12 periods earlier |
| The whole-macro transient took 20 minutes at tt | About 470 BSIM4 devices at every time point | KLU in every transient deck of the whole macro, a third faster |
| The trim range spanned 127 mV to 140 mV, short of 150 mV (codes bench) | Range = 16 Cs (1/Ci(511) - 1/Ci(0)) VCORE with Cs 110 and a fixed Ci of 1978 units is about 0.183 VCORE, and the first result after a code change lost up to 2% at code 511 (see Bias and OTA) | Cs 100 units and a fixed Ci of 1766 units, so Ci(mid) is 2021 units; the reset settles at code 511 |
| trim_change read the ripple as well as the code change (1.44 mV at slow_cold against 1.64 mV of ripple with no change) | It was the peak-to-peak of OUT over a window that held a hold update and a conversion's droop | The figure is the peak-to-peak of OUT minus OUT two conversions earlier, from the TRIM move to the new code's result, so the ripple that repeats every conversion cancels |
| The trim bench read OUT at 18.95 periods with the hold closed | The read time was set before the hold's injection was budgeted | OUT is read 2 us after the hold opens |
| The DEM-off figure was VCORE(70 C)/VCORE(27 C) - 1 at one operating point | The rotation was frozen only for an operating point of the core | The DEM-off figures run the same untrimmed, trim, 0 C and 70 C conversions with the stand-in's rotation frozen in state 0 |
| The trim bench ran a check conversion at 27 C that no row read | It was kept from the first search for the trim code | Dropped; the code comes from 1/Ci(code) |
| The trim deck ran at trtol=7 | It has no XSPICE device, so ngspice keeps its default | benches/trim_settings.inc sets trtol=1, as XSPICE decks get, with a 0.2 us step |
| The trim bench spent two periods in Ci reset before each conversion | The operating point was taken with CLK low, where Ci is not reset and the OTA saturates | The deck starts CLK high, so the operating point lies inside period 0 with Ci in reset, and each conversion runs 18.07 periods |
| VZ rose in the low half of period 14 in two slow_cold runs of a two-conversion copy of the trim deck, with its set and clear inputs idle; REF then sat at VSS for a sample and OUT came out 15 mV low | Most likely the same trapezoidal ringing that flipped samples 2 and 15 (Logic, phases and drivers); these two runs were not repeated with Gear | The trim bench checks VZ over the sixteen samples and stops with an error if it rose |

### Capacitor sizes

Cs, Ci and the CDAC are built from one 2 um by 2 um cap_mim_m3_1 cell (9.25 fF). OUT follows G(code) = 16 Cs / Ci(code), with Ci(code) = 1766 + 511 - code units, less the share of VCM that the summing node's parasitic carries into Ci (Cp VCM / Ci, about 3 mV at tt).

| Part | Unit cells | Capacitance |
|---|---|---|
| Cs | 100 | 0.925 pF |
| Fixed part of Ci | 1766 (1728 and a tuning group of 38) | 16.3 pF |
| CDAC | 511, nine binary bits | 4.73 pF |
| Ci at code 256 | 2021 | 18.7 pF |

Ci(mid) is set so that G(mid) VCORE0 less the parasitic's share is 0.600 V, which gives Ci(mid) = 16 Cs (VCORE0 - 3.2 mV) / 0.600 = 2667 (VCORE0 - 3.2 mV) units with Cs = 100 and VCORE0 in volts, and a fixed part of Ci(mid) - 255 units. You retune it by editing the tuning group alone (13 units for 5 mV of VCORE0). The fixed part must stay between 1745 units, below which the step near 0.600 V exceeds 0.3 mV, and 1783 units, above which OUT(511)/OUT(256) falls under 1.143. With Cs = 100 that holds for VCORE0 from 0.753 V to 0.767 V. Outside it, Cs moves by one unit for about 7.5 mV, since it must lie between 75.0/VCORE0 and 76.4/VCORE0 units.

By the capacitor ratio the step is 0.600/2021 = 0.297 mV at mid-code and 0.600 x 2021/1766^2 = 0.389 mV at code 511, scaled to a 0.600 V output. Half of the larger step, 0.032%, is the trim step's share of the error budget. The three limits leave little room: at tt the ratios follow the capacitors to 0.01%, and at slow_cold the result at code 511 stood 0.2% above its capacitor ratio, which widens the range and the step.

### Trim range and code change

Figures from the schematic, codes and codes_change benches at tran 0.1u with the 18-period conversion (sequencer built with 18 periods for these runs). The ratios are against OUT at code 256 and the range and step are scaled to a 0.600 V output.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| OUT at codes 0, 256, 511 (codes) | | 0.53200 V, 0.59936 V, 0.68593 V | 0.53975 V, 0.60790 V, 0.69702 V | 0.52731 V, 0.59398 V, 0.67975 V |
| OUT(0)/OUT(256) (codes) | 0.889 or less | 0.88761 | 0.88789 | 0.88776 |
| OUT(511)/OUT(256) (codes) | 1.143 or more | 1.14443 | 1.14661 | 1.14439 |
| Range (codes) | 150 mV or more | 154.1 mV | 155.2 mV | 154.0 mV |
| Step at mid-code (codes) | 0.3 mV or less | 0.2969 mV | 0.2984 mV | 0.2966 mV |
| Step at code 511 (codes), budgeted | | 0.389 mV | 0.392 mV | 0.388 mV |
| OUT minus OUT two conversions earlier, TRIM 0 to 511 (codes_change) | 1 mV or less | 0.026 mV | 0.011 mV | 0.031 mV |
| Peak-to-peak OUT with the change, and in the quiet window (codes_change) | | 0.38 mV, 0.40 mV | 0.28 mV, 0.28 mV | 0.63 mV, 0.62 mV |
| Lowest SUM, first conversion at code 0 (codes_change) | -0.2 V or higher | -0.088 V | -0.085 V | -0.093 V |
| Lowest SUM, first conversion at 511 after the change (codes_change) | -0.2 V or higher | -0.151 V | -0.119 V | -0.187 V |

The codes runs took 7.5 min (tt) to 14.7 min (fast_hot) of CPU with four to eight simulations sharing the cores, and the codes_change runs 17.8 min (tt) to 24.4 min (slow_cold). The codes_change run at slow_cold used Cs = 99 and a fixed part of 1754 units, the one at tt Cs = 100 and 1774 units; their figures hardly depend on the ratio. The lowest SUM at code 511 comes at the trim latch, where 511 units move from OTAOUT, then near 0.9 V, to REF just before the Ci reset. At fast_hot it leaves only 13 mV to the limit. Latching the new code after the Ci reset has closed, while SUM is tied to OTAOUT, would remove that kick; the order belongs to phasegen.

trim_change compares OUT from the TRIM move with the same run two conversions earlier, because OUT's ripple repeats every conversion and cancels in the difference. Two conversions, not one, keep the quiet window clear of the window with the change, which spans 27 periods. A plain peak-to-peak of OUT over the change would carry the ripple as well (0.28 mV to 0.40 mV here), and could hide a glitch smaller than the ripple.

### Trim bench

Each sample runs in one ngspice session: a conversion at code 256 and 27 C from an operating point, the code from 1/Ci(code), then a conversion at that code at 0 C and another at 70 C, each read 2 us after the hold opens. The 27 C and 70 C conversions then run with the stand-in's rotation frozen in state 0, which is what DEM_EN low does; no row reads a DEM-off error at 0 C. Every conversion checks that the hold closed, that VZ stayed low through the samples and that the rotation ran or stood as its path needs.

| Trim bench, schematic, tt, trtol=1 | Seed 1, 0.1 us | Seed 1, 0.2 us | Seed 2, 0.1 us | Seed 2, 0.2 us |
|---|---|---|---|---|
| Untrimmed error at 27 C, DEM on | -1.046% | -1.040% | -0.195% | -0.194% |
| Trim code | 277 | 277 | 260 | 260 |
| Error at 0 C after trim, DEM on | -0.085% | -0.083% | -0.081% | -0.086% |
| Error at 70 C after trim, DEM on | 0.247% | 0.254% | 0.231% | 0.246% |
| Untrimmed error at 27 C, DEM off | -2.153% | -2.148% | -0.338% | -0.333% |
| Trim code, DEM off | 300 | 299 | 263 | 263 |
| Error at 0 C after trim, DEM off | -0.057% | -0.103% | -0.075% | -0.072% |
| Error at 70 C after trim, DEM off | 0.301% | 0.251% | 0.250% | 0.271% |
| CPU time of the sample | 9.6 min | 7.7 min | 9.6 min | 7.7 min |

Each pair of samples ran together with four to six other simulations on the eight cores. The 0.2 us step moved each OUT by 9 uV to 89 uV, under 0.015 points on an error figure, against limits of 1% and a tenth of the margin of about 0.07 points. Once, seed 1 with DEM off, a shift of 32 uV at 27 C moved the trim code by one, which moves that sample's errors by one step (0.045 points). The bench therefore runs at 0.2 us. A sample then takes about 7.7 CPU minutes under that load, and the 20 samples about 155 CPU minutes, above the aim of 6 minutes a sample. The first conversion of a path can cost up to 130 s when its operating point needs true gmin stepping. No run at reltol=1e-4 was made; benches/trim_reference.inc holds those settings, and TRIM_SETTINGS selects it.

The conversions start from an operating point inside the Ci reset, so they miss the disturbance that REF's return and the Ci reset bring at a real conversion boundary. In a two-conversion copy of the deck at slow_cold, code 511, the second result stood 3 mV (0.44%) above the first. The error figures compare conversions made the same way at three temperatures, and a common offset cancels in the trim, but the untrimmed figure can differ from the macro's own steady state by part of that amount near mid-code.


## CI time

The clean-clone CI run of signoff/coeta.toml took 76 minutes of wall time on eight cores, about 500 job-minutes. The aim is 30 minutes and the bound 45, so the set must come to about 250 job-minutes. Every cut below keeps each simulator setting in its deck or settings include, so `make reference` still reruns the decks at reltol=1e-4, and eases no limit.

| Failure | Cause | Fix |
|---|---|---|
| CI took 76 minutes against the 45-minute bound (clean-clone run of e44ee95) | trim (20 samples of six conversions, about 12.5 CPU min each) and the codes and codes_change pair (two whole-macro runs of 92 and 127 periods a corner) carried 400 of the 500 job-minutes | trim drops the DEM-off 0 C conversion and runs at trtol=3, and line reads its 1.62 V result one conversion earlier. The set still comes to about 455 job-minutes; see below |
| CI took 6358 s, 106 minutes (landing CI of 3d1afe5) | Device evaluation of the whole macro at every time point, with swdrv's idle logic (406 of 777 MOS devices) and some 2400 single MIM cells in every transient, and 150 and 127 periods for powerdown and codes_change | CDAC and Ci groups as single kit instances, a transmission-gate trim latch (124 devices fewer), codes_change 18 periods and powerdown 24 periods shorter: 46.8 minutes in the clean-clone run of 91aabd7, still 1.8 minutes over; see Where the time goes now |

### Trim bench

A sample is one ngspice session of whole-macro conversions, each from its own operating point. Only four figures are read by rows, and the DEM-off 0 C conversion fed none of them.

| Conversion | Row that reads it |
|---|---|
| 27 C, code 256, DEM on | untrimmed_spread, and the trim code of the next two |
| 0 C, trimmed, DEM on | accuracy_0c |
| 70 C, trimmed, DEM on | accuracy_70c |
| 27 C, code 256, DEM off | the DEM-off trim code |
| 70 C, trimmed, DEM off | dem_off_error |
| 0 C, trimmed, DEM off | none, dropped |

The other ways to cut did not pay. The operating point costs 2.2 s of a 150 s conversion, so two conversions sharing one run save nothing; every conversion already starts from an operating point inside period 0 with Ci in reset, with no run-in. The step is a bound that the truncation error undercuts: at 0.5 us and 1 us OUT moved by 9 uV and 16 uV against 0.2 us, and a conversion took 181 s and 176 s against 167 s. The truncation tolerance is what sets the time, as one 27 C conversion of seed 1 at tt shows (schematic with the extracted refgen, tran 0.2u, other runs sharing the machine).

| Setting | OUT at 27 C, code 256 | Time of the conversion |
|---|---|---|
| trtol=1 (before) | 0.595600 V | 167 s |
| trtol=3 (now) | 0.595504 V | 133 s |
| trtol=7, ngspice's default for this deck | 0.597777 V | 97 s |
| gear, trtol=3 | 0.595390 V | 162 s |

trtol=7 moves OUT by 2.2 mV, which is the trap that the tool notes warn of. trtol=3 moves the error figures by less than 4% of their margin.

| Trim bench, tt, schematic with the extracted refgen | Seed 1 before | Seed 1 after | Seed 3 before | Seed 3 after |
|---|---|---|---|---|
| Untrimmed error at 27 C, DEM on | -0.7334% | -0.7493% | -0.4806% | -0.5072% |
| Trim code | 271 | 271 | 266 | 266 |
| Error at 0 C after trim, DEM on (limit 1%) | -0.0711% | -0.0803% | -0.0925% | -0.0662% |
| Error at 70 C after trim, DEM on (limit 1%) | 0.2435% | 0.2602% | 0.2627% | 0.2674% |
| Untrimmed error at 27 C, DEM off | -0.3411% | -0.3622% | 0.0305% | -0.0034% |
| Trim code, DEM off | 263 | 263 | 255 | 256 |
| Error at 70 C after trim, DEM off | 0.2550% | 0.2527% | 0.2374% | 0.2808% |
| ngspice CPU time of the sample | 13.26 min | 9.49 min | 13.07 min | 7.30 min |

"Before" is six conversions at trtol=1 (seed 1 rerun here, seed 3 from the CI run, which gave the same seed-1 figures); "after" is five conversions at trtol=3. The accuracy rows judge 3 sigma about the mean of 20 samples, about 0.3% against 1%, so their margin is about 0.7 points; the largest move of a DEM-on error figure is 0.027 points. The DEM-off error of seed 3 moved by 0.043 points because its trim code moved by one.

| One deck for codes and codes_change read OUT(511)/OUT(256) as 1.1416 at slow_cold, under 1.143 (trial deck, not committed) | Its code 511 result was the first after a move from 0, 3.1 mV below the result after a move from 256 that codes reads | codes and codes_change stay two decks; a merged deck needs a second conversion at 511 |

### codes and codes_change in one deck (tried, not kept)

A trial deck gave both benches' figures from one run of 128 periods. Code 0 runs from wake-up through the conversions at 19, 37, 55 and 73; TRIM moves to 511 at 81.3 with READY high, so the first result at 511 is held from 108.5; the bits below TRIM8 fall at 99.3, so the first result at 256 is held from 126.5. Code 0 is read after the hold at 72.5, before any move. trim_change is OUT minus OUT 36 periods earlier from 81.3 to 108.5, so its quiet window (45.3 to 72.5) lies after READY. It would have removed the codes bench (92 periods a corner).

| Figure (limit) | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| OUT at code 0 (0.58 V or less) | 0.53148 V | 0.53148 V | 0.53880 V | 0.53878 V | 0.52667 V | 0.52667 V |
| OUT at code 511 (0.62 V or more) | 0.68531 V | 0.68549 V | 0.69581 V | 0.69271 V | 0.67905 V | 0.67912 V |
| Range (150 mV or more) | 154.13 mV | 154.31 mV | 155.25 mV | 152.21 mV | 154.10 mV | 154.16 mV |
| Step at mid-code (0.3 mV or less) | 0.29697 mV | 0.29723 mV | 0.29838 mV | 0.29385 mV | 0.29681 mV | 0.29694 mV |
| OUT(0)/OUT(256) (0.889 or less) | 0.88751 | 0.88752 | 0.88796 | 0.88793 | 0.88770 | 0.88763 |
| OUT(511)/OUT(256) (1.143 or more) | 1.1444 | 1.1447 | 1.1467 | 1.1416, missed | 1.1445 | 1.1446 |
| trim_change (1 mV or less) | 0.023 mV | 0.057 mV | 0.008 mV | 0.021 mV | 0.017 mV | 0.042 mV |
| Lowest SUM, first conversion at 0 (-0.2 V or higher) | -0.0869 V | -0.0869 V | -0.1022 V | -0.1022 V | -0.0906 V | -0.0906 V |
| Lowest SUM, first conversion at 511 (-0.2 V or higher) | -0.1527 V | -0.1516 V | -0.1205 V | -0.1210 V | -0.1867 V | -0.1909 V |
| Run time | 23.7 min (codes_change) | 22.7 min | | 26.7 min | | 21.1 min |

"Before" comes from the CI run's codes and codes_change benches (tt codes_change rerun here with the same figures); "after" from `signoff sim signoff/coeta.toml codes` at each corner, tran 0.1u, schematic with the extracted refgen, with one other run beside it. The run times are wall times of single runs with one to six other simulations on the machine.

Three figures moved more than the rest. At slow_cold the first result at code 511 after a move from 0 stood 3.1 mV (0.45%) below the result after a move from 256, so OUT(511)/OUT(256) fell from 1.1467 to 1.1416 and the row missed; the trim_change figure does not see this, since its window ends where the new code's result is held. The deck is therefore not kept. A merged deck that reads 511 from a second conversion at 511 would take about 146 periods against 219 for the two decks, and its 511 result should first be checked against codes at slow_cold. trim_change now also holds the second move (511 to 256 at 99.3) inside its window, and rose to 0.04 mV to 0.06 mV against 1 mV. The lowest SUM at code 511 comes at the trim latch that opens the 511 conversion, as before, but that latch now follows four conversions after wake-up instead of five, and at fast_hot it is 4 mV deeper, leaving 9 mV to the limit. The kick therefore depends on how soon after wake-up TRIM moves; a TRIM move in the first conversion after READY has not been simulated.

### line

The line bench now reads its 1.62 V result from the first conversion after wake-up (held from 36.5 periods), ramps the supply at 40.5 periods, and reads the 1.98 V result after the whole conversion from 55, so the run ends at 76.2 periods instead of 94.2. The wake bench puts the first result within 0.02% of the settled output at every corner, which is under 0.3 mV/V here.

| line, tt, schematic with the extracted refgen, tran 0.1u | Before (CI run) | After |
|---|---|---|
| OUT at 1.62 V | 0.598349 V | 0.59832 V |
| OUT at 1.98 V | 0.598712 V | 0.59869 V |
| Line regulation (20 mV/V or less) | 1.007 mV/V | 1.038 mV/V |
| Run time | 14.6 min, eight runs on the machine | 17.6 min, eight to nine runs on the machine |

tt has the largest figure of the three corners, so it is the corner with the least margin. The run is 19% shorter in simulated time; the two run times were taken under different loads and do not compare.

### Where a whole-macro transient spends its time

These runs took the tt netlists of 3d1afe5 (refgen extracted, the other blocks schematic) with three or four other simulations on the machine. The wake deck was cut to 0.6 ms (20 periods, wake-up included) and the trim deck to one 27 C conversion at code 0 from seed 1's mismatch header, each with `rusage all` after the transient.

| Run | Time | Accepted and rejected time points | Newton iterations | What moved |
|---|---|---|---|---|
| wake, 0.1 us bound (CI setting) | 203 s | 12205 and 2847 | 56715 | |
| wake, `.option bypass=1` | 142 s | 12205 and 2861 | 57494 | VCORE at the end of phase 2 wandered up to 0.87 mV from the first run between periods 10 and 19, where that run holds it within 0.1 mV |
| wake, 0.5 us bound | 165 s | 7945 and 2831 | 48568 | VCORE, OUT and SUM within 3 uV of the first run |
| wake, 2 us bound | 155 s | 7255 and 2815 | 47230 | |
| wake, Gear, 0.5 us bound | 200 s | 11084 and 4136 | 58842 | |
| trim conversion, Gear, trtol=3 (CI setting) | 136 s | 7520 and 1933 | 38852 | |
| trim conversion, the same with itl4=30 | 138 s | 7520 and 1933 | 38852 | nothing, so no rejection is a Newton failure |
| trim conversion, trapezoidal, trtol=3 | 98 s | 5362 and 901 | 26234 | OUT 66 uV |
| trim conversion, CDAC and Ci groups as single kit instances | 133 s against 145 s beside it | 7523 | | OUT 0.2 mV, from new mismatch draws |
| trim conversion, single kit instances, trapezoidal at a 0.1 us bound, against Gear at 0.2 us beside it | 338 s against 384 s, with ten other runs on the machine | 7833 and 811 against 7523 and 1942 | | OUT 0.10 mV |

Device evaluation takes 70% of the transient (matrix load 141 s of 194 s in the first run). The macro holds 777 MOS devices, of which swdrv has 406 (48 rotation drivers of four devices and nine trim latches of 22) and phasegen 170, so the logic carries about half of the time. It also held 4861 capacitors, 1964 of them refgen's extracted parasitics and about 2400 the integrator's and CDAC's unit cells; the groups are now single kit instances with m and mult, which leaves 2511.

At the 0.1 us bound a settled period takes about 557 time points. Half of them lie in the quiet part of the period, where the bound sets the step. The other half fall around eight switching events a period (each clock edge and phasegen's ramp delays 0.44 us and 0.87 us after it), about 40 points each, in steps of 0.15 ns to 0.4 ns that grow back over some 20 points. A larger bound removes the quiet points, but the trim bench's VZ flips came from the trapezoidal rule at steps of that size, and Gear integration costs what the larger bound saves, so the whole-macro decks keep 0.1 us. Device bypass is not used because it moved the core.

The trapezoidal rule at a 0.1 us bound would take about a tenth off each trim conversion against Gear at 0.2 us. The trim bench keeps Gear, which held the VZ latch at rest in every one of the 20 samples of the last CI run; the trapezoidal rule at 0.1 us has been run on one flipping sample only.

With that netlist the trim bench alone set a floor under CI time. Its 20 samples of five conversions are 100 conversions of about 130 s each with a few runs on the machine, about 210 job-minutes, and nearer 300 under the load of eight runs, over 35 minutes of wall time on eight cores by itself. The bound of 45 minutes therefore needed a cheaper conversion, so the devices that cost most and do least went first: the grouped capacitors, the trim latch and the rotation drivers (below). Fewer switching events a period would need a different phase generator, and fewer conversions a sample would drop the DEM-off path.

### codes_change one conversion earlier

The code change now comes at 81.3 periods instead of 99.3, so the first result at code 511 is held from 108.5 and the run ends at 109.3 periods instead of 127.3. The quiet window 36 periods earlier (45.3 to 72.5) still lies after READY. Figures from `signoff sim signoff/coeta.toml codes_change` at each corner, with the CDAC and Ci groups as single kit instances (schematic with the extracted refgen, ten or eleven runs on the machine, 18.5 to 19.5 minutes a run):

| codes_change | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| trim_change | 1 mV or less | 0.080 mV (was 0.033) | 0.042 mV (was 0.007) | 0.009 mV |
| Lowest SUM, first conversion at code 0 | -0.2 V or higher | -0.087 V | -0.086 V | -0.090 V |
| Lowest SUM, first conversion at 511 | -0.2 V or higher | -0.051 V | -0.040 V | -0.057 V |

"Was" is the clean-clone CI run of 552707e, whose fast_hot run had not ended when it was read. trim_change rose at tt and slow_cold. The held results after READY still differ from one conversion to the next by up to 45 uV (tt: 45, 33 and -15 uV between the four results held from 36.5 to 90.5 periods, read from the same runs), and the quiet window now starts one conversion nearer to READY.

### powerdown

The bench takes its entry by PD in period 15 from the first conversion of the first wake-up (edge 34) instead of the second conversion (edge 52), so the three entries take three wake-ups back to back. It also stays in power-down for two periods after that entry instead of four, and ends 2.3 periods after RST_N falls instead of 6.3; SUM is back within 2 uV of VSS for the last period of every window (runs below). The current window still starts 11 periods after the entry in period 17 and spans 10 periods. The run ends at 126 periods instead of 150.

| Event (rising edge) | Before | Now |
|---|---|---|
| PD taken in period 15, 15 samples on Ci | 52 | 34 |
| Second wake-up, cycle 0 | 57 | 37 |
| PD taken in period 17, REF at VSS, Ci charged | 89 | 69 |
| Current window | 100 to 110 | 80.25 to 90.25 |
| Third wake-up, cycle 0 | 111 | 91 |
| RST_N falls, hold closed | 143.7 | 123.7 |
| End of run | 150 | 126 |

The deck writes the sequencer's enables and SUM to powerdown.dat in its run folder, so you can see where each entry lands. In every run below, smp_en was high for the 15 periods from edge 19 and rst_en rose at edge 34 in its place, with pdq high from edge 35; vcmz_en was high from edge 68 and edge 69 started the clearing period in place of the hold; hold_en was high from edge 123 when RST_N fell, and pdq rose with RST_N. The same schedule replayed on rtl/coeta_sequencer.sv in Icarus gave the same edges.

| Figure (limit) | tt before | tt now | slow_cold before | slow_cold now | fast_hot before | fast_hot now |
|---|---|---|---|---|---|---|
| Lowest SUM, PD in period 15 | -0.00587 V | -0.00587 V | -0.00602 V | -0.00605 V | -0.00529 V | -0.00531 V |
| Lowest SUM, PD in period 17 | -0.00585 V | -0.00585 V | -0.00603 V | -0.00603 V | -0.00529 V | -0.00528 V |
| Lowest SUM, RST_N in the hold | -0.01664 V | -0.01665 V | -0.01225 V | -0.01224 V | -0.02008 V | -0.02008 V |
| sum_min_v (-0.2 V or higher) | -0.01664 V | -0.01665 V | -0.01225 V | -0.01224 V | -0.02008 V | -0.02008 V |
| Hold before RST_N | 1.800 V | 1.800 V | 1.620 V | 1.620 V | 1.980 V | 1.980 V |
| SUM in power-down | -9.2 nV | -9.8 nV | -45.5 nV | -45.0 nV | 47.7 nV | 47.9 nV |
| idd_na (100 nA or less at fast_hot) | 0.236 nA | 0.280 nA | 0.140 nA | 0.173 nA | 0.642 nA | 0.693 nA |
| Highest OUT in the window | 0.68 uV | 0.68 uV | 0.45 uV | 0.45 uV | 1.23 uV | 1.23 uV |
| Highest READY in the window | 2.9 nV | 2.9 nV | 1.1 nV | 1.1 nV | 7.5 nV | 7.5 nV |
| Run time | 17.2 min | 20.9 min | 17.9 min | 21.6 min | 19.2 min | 21.5 min |

Both decks ran with `signoff sim signoff/coeta.toml powerdown`, tran 0.1u, schematic with the extracted refgen, on this build. "Before" is the 150-period deck of 552707e (the same deck and design as this build) with one wrdata line added; "now" is the committed deck, whose tt figures were also given by a second run with i(vdd) added to its wrdata. The run times are wall times beside three to eight other simulations, taken at different loads, so they compare only within a pair run side by side: at tt the old deck and the committed deck with i(vdd) added ran together and took 17.2 min and 14.2 min, 18% less against 16% fewer periods.

The power-down figure moved by 0.03 nA to 0.05 nA, but the current did not. At tt both decks wrote i(vdd): integrated by the trapezoidal rule from those samples, each window gives 0.2595 nA, and the 21 periods after the entry draw the same charge in both, period by period within 0.02 nA. Both window edges sit on rising clock edges, where i(vdd) alternates by about 200 nA from one time point to the next after the CLK spike, and ngspice's AVG does not interpolate at the window edges; one interval of 62 ns more or less at an edge moves a 10-period average by about 0.04 nA, which fits the shift. At slow_cold and fast_hot only the old deck wrote i(vdd); its trapezoidal averages, 0.158 nA and 0.671 nA, lie between the old and new figures. The shift is under 0.1% of the 100 nA limit. The window now runs from 80.25 to 90.25 periods, a quarter period after each edge, where i(vdd) is smooth; that deck has not been run on its own, and its figures come from the next CI run.

The lowest SUM of the RST_N window comes at the hold's closing, 0.5 periods into period 17 and before RST_N falls, in both decks. After RST_N falls SUM goes no lower than -0.45 mV (fast_hot).

### One inverter a rotation line (tried, not in this build)

Each of the 48 rotation lines passes two inverters in swdrv (sd_inv, then sd_drv), only to keep the sequencer's active-low polarity. With active-high sequencer outputs and one inverter a line, swdrv would fall from 406 MOS devices to 310 before the trim latch change, and two wake runs started together gave about 9% less ngspice CPU time (tt, refgen extracted). With sd_drv itself as that inverter, settled OUT fell by 0.196 mV at tt (wake, 0.598870 V against 0.599066 V). The edge that closes a unit's new switch then came 1.4 ns sooner at each rotation step (through 0.9 V at 1.1 ns against 2.5 ns, phases deck), while the edge that opens the old switch did not move. With its NMOS at 0.42/2, 0.42/2.4 and 0.42/3, OUT came within 28 uV, 66 uV and 46 uV of the two-stage driver, and the ripple fell from 0.293 mV to 0.257 mV to 0.271 mV. The phases rows were met at every corner and two trim samples ran through, but no whole-macro bench ran at slow_cold or fast_hot, and the core's sensitivity to the make and break order of the unit switches has not been traced, so this build keeps the two-stage driver.

### One inverter a rotation line (tried, failed CI, taken back)

Each of the 48 rotation lines passes two inverters in swdrv (sd_inv, then sd_drv), only to keep the sequencer's active-low polarity. With active-high sequencer outputs and one inverter a line, swdrv loses 96 devices. With sd_drv itself as that inverter, settled OUT fell by 0.196 mV at tt (wake, 0.598870 V against 0.599066 V), because the edge that closes a unit's new switch came 1.4 ns sooner (phases deck); an inverter with its NMOS at 0.42/2 brought OUT within 28 uV, met the phases rows at every corner and ran two trim samples through. On top of the transmission-gate trim latch, the clean-clone CI run of 8b9fe19 then failed four rows:

| Run (clean-clone CI of 8b9fe19, refgen extracted) | What came out | Row |
|---|---|---|
| trim, sample 11, 0 C at code 260 | OUT 0.6848 V, near the code 511 level | accuracy_0c |
| trim, sample 16, 27 C at code 256 | OUT 0.5264 V, near the code 0 level, so the trim went to code 504 | accuracy_0c, accuracy_70c |
| line, tt, 1.62 V | OUT 0.5316 V, the code 0 level, against 0.5989 V at 1.98 V | line_regulation, 186.8 mV/V |
| codes, slow_cold, code 256 | OUT 0.5890 V against 0.6071 V | trim_ratio_low, 0.9152 |

In each, OUT came out at the level of a different trim code, so a code reached the CDAC wrong. The cause was not traced in the time left. Both changes move the edges around the trim latch's enable and TQ, and the transmission-gate latch kicks TQ by 30 mV to 61 mV when it opens (Trim latch), so the latch is the first suspect; the same latch passed every row of the 91aabd7 run without the driver change. The driver change was reverted, and the latch needs a bench of its own under the sequencer's real edges before swdrv changes again.

### Where the time goes now

The clean-clone CI run of 91aabd7 (this build's design) took 2806 s, 46.8 minutes, against 6358 s for the landing CI of 3d1afe5. The README (Bench times) gives each bench's time in that run; the job-minutes add up to about 317. The trim samples took 5.8 to 7.7 minutes against 13.5 to 17.9, and the whole-macro runs 7 to 12 minutes against 23 to 29. More came off than the device count alone explains (653 MOS devices against 777): the wake bench at tt took 549 s against 813 s for the same number of time points (Trim latch). The run ends 1.8 minutes over the bound, because the powerdown runs at tt and slow_cold started about 31 minutes in. The next cuts are these.

| Bench | Cut | Saves |
|---|---|---|
| trim | The trapezoidal rule at a 0.1 us bound (see above), once it has run all 20 samples with the VZ latch at rest | about a tenth of 134 job-min |
| codes, codes_change | One deck with a second conversion at 511, checked at slow_cold | about 20 job-min |
| wake | Stop one conversion earlier, at 73.2 periods, if the ripple row can be judged on one settled conversion | about 5 job-min |
| swdrv | One inverter a rotation line, once the failure above is traced | about a tenth of every whole-macro run |

## Latches and integration settings

### Why 8b9fe19 lost its trim code and VZ

The clean-clone CI run of 8b9fe19 failed four runs (One inverter a rotation line, above). The cause is numerical: within one time step the simulator took a latch's other stable state as the solution. Trim samples 11 and 16 were rerun alone on 8b9fe19 (`python3 benches/trim.py` with the SIGNOFF_ variables of a `signoff sim signoff/coeta.toml trim --corner tt --samples 16` folder, the header's `.option seed` set to 11 and 16, refgen extracted, 2026-12-24) with the latch nodes saved, and gave the CI figures exactly:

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

With Gear alone, line at tt gave 0.3156 mV/V and codes at slow_cold OUT(256) 0.60708 V, both with the right code. The cost is in time points: line at tt on 8b9fe19 took 44,349 rows with the trapezoidal rule (CI settings), 53,040 with Gear and 76,464 with Gear and chgtol=1e-15, about 45% more than Gear alone. The trim samples went from about 7,300 to 15,000 points a conversion. benches/trim_settings.inc still runs trtol=3 with the default chgtol, the settings under which samples 11 and 16 lost their code on 8b9fe19. On this build with the new latches and those settings, the same two samples (benches/trim.py run alone as above, 2026-12-24) held their code in all five conversions, with VZ high only in periods 16 and 17: sample 11 gave trim_code 247, error_0c_pct -0.070, error_70c_pct 0.273, dem_off_pct 0.215; sample 16 trim_code 248, -0.100, 0.239, 0.272. The other 18 samples have not been run.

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
