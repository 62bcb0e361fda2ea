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
| The trim range spanned 127 mV to 140 mV, short of 150 mV (codes bench) | Range = 16 Cs (1/Ci(511) - 1/Ci(0)) VCORE with Cs 110 and a fixed Ci of 1978 units is about 0.183 VCORE, and the first result after a code change lost up to 2% at code 511 (see Bias and OTA) | Cs 100 units and a fixed Ci of 1766 units, so Ci(mid) is 2021 units; the reset settles at code 511 |
| trim_change read the ripple as well as the code change (1.44 mV at slow_cold against 1.64 mV of ripple with no change) | It was the peak-to-peak of OUT over a window that held a hold update and a conversion's droop | The figure is the peak-to-peak of OUT minus OUT two conversions earlier, from the TRIM move to the new code's result, so the ripple that repeats every conversion cancels |
| The trim bench read OUT at 18.95 periods with the hold closed | The read time was set before the hold's injection was budgeted | OUT is read 2 us after the hold opens |
| The DEM-off figure was VCORE(70 C)/VCORE(27 C) - 1 at one operating point | The rotation was frozen only for an operating point of the core | The DEM-off figures run the same untrimmed, trim, 0 C and 70 C conversions with the stand-in's rotation frozen in state 0 |
| The trim bench ran a check conversion at 27 C that no row read | It was kept from the first search for the trim code | Dropped; the code comes from 1/Ci(code) |
| The trim deck ran at trtol=7 | It has no XSPICE device, so ngspice keeps its default | benches/trim_settings.inc sets trtol=1, as XSPICE decks get, with a 0.2 us step |
| The trim bench spent two periods in Ci reset before each conversion | The operating point was taken with CLK low, where Ci is not reset and the OTA saturates | The deck starts CLK high, so the operating point lies inside period 0 with Ci in reset, and each conversion runs 18.07 periods |
| VZ rose in the low half of period 14 in two slow_cold runs of a two-conversion copy of the trim deck, with its set and clear inputs idle; REF then sat at VSS for a sample and OUT came out 15 mV low | Not found. It did not recur with other netlists of the same circuit, which points at the time step rather than the latch, but the latch is not proven | The trim bench checks VZ over the sixteen samples and stops with an error if it rose |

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

Each sample runs in one ngspice session: a conversion at code 256 and 27 C from an operating point, the code from 1/Ci(code), then a conversion at that code at 0 C and another at 70 C, each read 2 us after the hold opens. The same three conversions then run with the stand-in's rotation frozen in state 0, which is what DEM_EN low does. Every conversion checks that the hold closed, that VZ stayed low through the samples and that the rotation ran or stood as its path needs.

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

