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

## Bias and OTA

| Failure | Cause | Fix |
|---|---|---|
| A pfet_01v8 input pair left no tail headroom at 1.62 V | Its Vsg is 1.0 V to 1.1 V at 50 nA to 100 nA | pfet_01v8_lvt pair with its body at VDD |
| Every configuration settled with OTAOUT at VDD | INN and INP were swapped on the mirror | INN on the diode side |
| Bench DC paths of 1 TOhm left OTAOUT at 0 V | They were weaker than switch leakage and gmin | 10 GOhm paths, whose corner lies near 1 Hz |
| OTA gain was 70.4 dB at tt | L = 2 for the pair and load | L = 4, about 75 dB |
| Phase margin 58.6 degrees at fast_hot with 1.6 pF and 250 kOhm | The zero sat too high | 1.9 pF and 400 kOhm, 71 degrees or more at every corner |
| The OTA bench gave 0.56 uA and 66 degrees after the core's unit changed to 1.5/12 | biasgen and the bench still mirrored a 2/8 unit | biasgen and the bench use the core's own unit and, in the bench, the core itself |

The least stable OTA configuration is reset at code 511 (about 6.5 pF on the output with unity feedback), not the hold. The ota bench runs all eight cases, so its figure covers that.

## Logic, phases and drivers

A conversion takes 18 clock periods and exactly 16 samples, one in each rotation state. The rotation pointer steps at every rising edge, Cs samples VCORE in the high half and is emptied into Ci in the low half of periods 0 to 15. REF steps to VSS one phase delay d after the edge that starts period 16 and stays there through period 17, and the hold closes only in the low half of period 17, so the OTA has about a period and a half (45.8 us at tt, phases bench) to settle from the step. Period 16 samples too, but its sample is never integrated. The table gives the timing that a stand-in of the sequencer must copy.

| Period of a conversion | CLK high | CLK low |
|---|---|---|
| boundary (edge that starts period 0) | hold opens at the edge, REF returns to VCM at d, trim latch opens at 2d, Ci reset closes at 3d | |
| 0 | Ci reset and trim latch closed until the falling edge, Cs samples | Cs into Ci (sample 1) |
| 1 to 15 | Cs samples | Cs into Ci (samples 2 to 16) |
| 16 | REF at VSS from d, Cs samples (not used) | nothing |
| 17 | REF at VSS | hold closed from d after the falling edge to the next rising edge |

The phase delay d is 0.44 us at tt (phases bench, schematic) and spans about 0.27 us to 0.9 us over the corners.

Wake-up counts from the rising edge that samples PD low (cycle 0). SU is high in cycles 1 and 2, the precharge runs in cycles 2 to 14, Ci is held in reset from cycle 0 to cycle 14, the first conversion runs in cycles 15 to 32 and READY rises at cycle 33. After RST_N is released with PD low, the reset synchroniser takes two edges and the next edge is cycle 0, so READY rises at the 36th rising edge after the release. Both counts are checked by the sequencer's self-checking bench.

| Event | READY |
|---|---|
| PD sampled low | cycle 33 |
| RST_N released, PD low | 36 rising edges after the release |
| PD high for one period while active | clearing period, then cycle 0 at the edge that samples PD low, READY at cycle 33 |

Power-down entry is ordered so that the summing node never goes far below VSS. PD sampled high while active starts one clearing period: READY falls, sampling, the REF step, the hold and the precharge stop, and the Ci reset closes in the high half while the OTA is still powered and the core keeps rotating. The sequencer raises PDQ at the next edge. In phasegen the Ci reset also closes whenever PD is high, and the OTA and biasgen are powered down by PDD, which follows PD one ramp delay later on its rising edge and at once on its falling edge (484 ns after the reset closes at tt, phases bench). RST_N low skips the clearing period and powers down at once, and the phasegen order still empties Ci before the OTA is cut. Through power-down the summing node sits with OTAOUT at VSS instead of floating.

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

All figures below are from the schematic (no block is drawn), at 0.1 us with reltol=1e-3 and gmin=1e-15 (benches/macro_settings.inc) unless the row says otherwise.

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

The startup runs at slow_cold and fast_hot were made before the clear switch became a long stack, which start-up does not involve; every other figure above comes from this build as committed. The phases bench gives the power-down order at every corner: the Ci reset closes 9 ns to 16 ns after PD and PDD follows 278 ns (fast_hot), 484 ns (tt) and 964 ns (slow_cold) later. At fast_hot that is less than the 0.4 us that the reset needs with Ci, which matters only for an entry by RST_N, since an entry by PD empties Ci in the clearing period first.


## Integrator and benches

| Failure | Cause | Fix |
|---|---|---|
| signoff refused the integrator, which used the CDAC's unit-cell groups | Each listed block's file must stand alone | The integrator has its own groups of the same 2 um by 2 um cell |
| The trim bench's first conversion from an operating point was 16 mV high | The operating point leaves the OTA saturated, as after power-down | The bench's stand-in holds Ci in reset for two periods before the conversion |
| The trim bench's stand-in drove its enables without their 2 kOhm | Its source nodes were named like the ports they fed (rst_en and RST_EN), which ngspice joins | The stand-in's source nodes are named drive_* |
| line and codes stopped at signoff's 20-minute limit under full load | Each is about 100 periods of the whole macro, 19 to 23 minutes with eight runs sharing the cores | Their benches allow 60 minutes, and line stops 12 periods earlier |
| The whole-macro transient took 20 minutes at tt | About 470 BSIM4 devices at every time point | KLU in every transient deck of the whole macro, a third faster |
