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
| PD release still takes 342 us at slow_cold (startup bench), against 300 us | After SU and the injector the core reaches 0.750 V within 190 us and then creeps its last 21 mV over about 150 us; the cause is not yet found | Open, one attempt so far (the SU gating above); listed in signoff/pending |
| The noise stretch row is missed, 28.7 uVrms against 15 | The flicker noise of the unit PMOS gives 35 uV at VCORE | Open: the units need about four times their gate area, which changes the loop compensation |
| LVS could not match the resistor segments (found on a one-segment layout drawn by Magic's generator, w = 0.35, l = 10) | Magic draws and extracts a 0.35 um body as sky130_fd_pr__res_high_po_0p35, which netgen keeps apart from sky130_fd_pr__res_high_po | Rptat, Rout and the amplifier's segment are netlisted as res_high_po_0p35 with l = 10. In the model set that signoff loads, that device is res_high_po at w = 0.35, so VCORE0 stays at 0.76127 V and tc at 30.0 ppm/C (tc bench, schematic, tt) and no segment count changed. The kit's separate 0p35 model, about 7% higher at l = 10 um, is not the one simulated |
| The tc, loop and noise benches loaded PGATE with two gates | They stood in for biasgen | The benches instantiate biasgen (PD low, fed through a 0 V sense source so that the printed core current stays the core's own) with the wire loads of analog/coeta.sp, 100 fF on PGATE and 200 fF on VCORE beside Cs. Loop phase margin 61.5, 69.7 and 52.0 degrees at tt, slow_cold and fast_hot (loop bench, schematic), against 53.6 at fast_hot before |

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

| Failure | Cause | Fix |
|---|---|---|
| d_cosim hung at the first time step | ngspice's Icarus link carries one 32-bit word a port | The wrapper's output is three ports of 32 bits or less |
| A long starved stack gave almost no delay | Its channel charge dumped into the output when the switch closed | Four devices of 0.42/7.9 with the switch at the output end and an MIM load of about 190 fF |
| Slow edges drew crowbar current | Ordinary inverters read slow nodes | Each slow node feeds a starved stage or a reader with L = 4 um |
| Ci was never reset in the whole macro | The top level named the reset phase's complement RST_N, which ngspice, blind to case, joined to the macro's RST_N pin | The phase nets are CIRST and CIRST_N at the top level |
| The first result after wake-up was 3.1% high at tt (wake bench) | The OTA leaves power-down saturated, with its second-stage gate near 1.1 V, and needs about 20 us to recover, more than one reset phase | The sequencer holds Ci in reset through the precharge cycles 2 to 14 as well as in period 0 |
| The phase delay d spans 0.24 us (fast_hot) to 0.97 us (slow_cold) | MIM and MOS corners move the ramp stages together | Accepted: every gap stays above 240 ns and 3d under 5 us |

## Integrator and benches

| Failure | Cause | Fix |
|---|---|---|
| signoff refused the integrator, which used the CDAC's unit-cell groups | Each listed block's file must stand alone | The integrator has its own groups of the same 2 um by 2 um cell |
| The trim bench's first conversion from an operating point was 16 mV high | The operating point leaves the OTA saturated, as after power-down | The bench's stand-in holds Ci in reset for two periods before the conversion |
| The trim bench's stand-in drove its enables without their 2 kOhm | Its source nodes were named like the ports they fed (rst_en and RST_EN), which ngspice joins | The stand-in's source nodes are named drive_* |
| line and codes stopped at signoff's 20-minute limit under full load | Each is about 100 periods of the whole macro, 19 to 23 minutes with eight runs sharing the cores | Their benches allow 60 minutes, and line stops 12 periods earlier |
| The whole-macro transient took 20 minutes at tt | About 470 BSIM4 devices at every time point | KLU in every transient deck of the whole macro, a third faster |
