# Coeta

Coeta is a MOS-only voltage reference hard macro in SKY130 for the always-on domain of a chip. It gives 0.600 V after a single-point trim on a gate load of up to 1 pF, draws under 4 uA, and returns from power-down with READY at a fixed 32 clock cycles of its 32.768 kHz clock.

A weak-inversion core adds the PTAT difference of two nfet_01v8 devices at unequal current density, taken across a res_high_po resistor, to the Vgs of an output transistor. Its PTAT current comes from 16 matched pfet_01v8 units in a 1:10:5 ratio, which rotate one position every clock cycle (dynamic element matching, DEM), so their mismatch becomes a ripple at the clock rate. A switched-capacitor integrator samples the core once in each of the 16 rotation states, sums the samples on Ci, and hands G times their mean to a hold capacitor that drives OUT. The core is flat in temperature at its own level of about 0.761 V, and G = 16 Cs / Ci = 0.788 at mid-code takes that to 0.600 V. Ci includes a 9-bit CDAC of 9.25 fF unit cells, which is the trim. A SystemVerilog sequencer steps the rotation, the integrator's phases and power-down.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| CLK | input | 32.768 kHz clock of the always-on domain |
| RST_N | input | sequencer reset, asserted asynchronously, released synchronously |
| PD | input | power-down, active high, taken at the next rising edge of CLK |
| DEM_EN | input | 1 in normal operation; 0 freezes the rotation at state 0 |
| TRIM[8:0] | input | trim code, OUT rises with the code, mid-code 256; synchronised and applied at the start of a conversion |
| OUT | output | 0.600 V after trim, for a gate load of up to 1 pF; at VSS in power-down |
| READY | output | high while OUT is valid |

## Operation

One conversion takes 17 clock periods. Cs (110 unit cells, 1.02 pF) samples VCORE while CLK is high and is emptied into Ci while CLK is low, in each of the 16 rotation states. In the 17th period REF steps from VCM to VSS, which removes VCM from the result, and the hold switch copies the OTA's output to Ch and OUT. phasegen orders the conversion boundary from delayed copies of CLK: the hold opens at the rising edge, REF returns to VCM one delay later, the trim latch opens after the next delay, and Ci reset closes after the third.

Wake-up counts from the rising edge that samples PD low. The start-up pulse SU is high in cycles 1 and 2, OUT and Ch are precharged to VCORE in cycles 2 to 14 while Ci is held in reset, the first conversion runs in cycles 15 to 31, and READY rises at cycle 32. A new TRIM code is taken after two agreeing synchronised samples and reaches the CDAC only inside the reset phase of the next conversion.

## Blocks

| Block | File | Contents |
|---|---|---|
| refgen | analog/refgen.sp | core pair, Rptat and Rout, output device, 16 units with rotation switches, loop amplifier, start-up, power-down |
| biasgen | analog/biasgen.sp | OTA bias and VCM (about 0.32 V, 5.5 pF) |
| ota | analog/ota.sp | two-stage Miller OTA, lvt PMOS input pair |
| cdac | analog/cdac.sp | 9-bit binary array of unit MIM cells and their switches |
| integrator | analog/integrator.sp | Cs, fixed part of Ci, sampling, reset, REF, hold, precharge and clear switches, Ch |
| phasegen | analog/phasegen.sp | non-overlapping phases from CLK |
| swdrv | analog/swdrv.sp | rotation line drivers and the trim latch |
| sequencer | rtl/coeta_sequencer.sv, analog/sequencer.sp | the logic, and its d_cosim view for ngspice |
| coeta | analog/coeta.sp | the top level, with estimated wire loads |

## Results

All figures below are from the schematic (no block is drawn yet) and were made by the `signoff run signoff/coeta.toml` of `.ci/run` on a clean clone on 2026-12-22, whose verdict was SIGNOFF OPEN. An earlier run of the same benches in the work tree gave the same figures. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). No figure comes from a model yet.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Settled OUT at code 256 (wake) | 0.57 V to 0.63 V at tt, 0.545 V to 0.655 V | 0.5970 V | 0.6055 V | 0.5913 V |
| READY after PD release (wake) | 48 cycles or fewer | 32 | 32 | 32 |
| OUT at READY against settled (wake) | 0.5% or less | 0.041% | 0.011% | 0.036% |
| Supply current, one conversion (wake) | 4 uA or less at tt | 2.94 uA | 2.48 uA | 3.71 uA |
| Ripple at OUT (wake) | 1 mV p-p or less at tt | 0.34 mV | 1.64 mV | 0.72 mV |
| Box TC, mean of 16 states, 0 C to 70 C (tc) | 150 ppm/C or less (stretch 60) | 30.0 ppm/C | 17.2 ppm/C | 52.7 ppm/C |
| Line regulation, 1.62 V to 1.98 V (line) | 20 mV/V or less | 1.01 mV/V | 0.63 mV/V | 0.71 mV/V |
| Power-down current, CLK running (powerdown) | 100 nA or less at fast_hot | | | 1.25 nA |
| Core start-up, worst of ramp, dip and PD release (startup) | 300 us or less | 250 us | 342 us (missed) | 143 us |
| Core loop phase margin, worst of 16 states (loop) | 45 degrees or more | 62.8 | 70.7 | 53.6 |
| OTA phase margin, worst of 8 configurations (ota) | 60 degrees or more | 73.5 | 73.4 | 72.9 |
| 0.1 Hz to 10 Hz noise, estimate from .noise (noise) | 15 uVrms or less, stretch | 28.7 uVrms (missed) | | |

The trim bench ran 20 seeded mismatch samples at tt. Each sample was converted at code 256 from an active operating point, trimmed at 27 C by the ratio of Ci, checked once at 27 C, and converted again at 0 C and 70 C. The DEM-off figure is the core's own change from 27 C to 70 C in rotation state 0.

| Figure (trim) | Limit | Judged figure (mean and 3 sigma, worse side) | Mean | 3 sigma | Largest of 20 |
|---|---|---|---|---|---|
| Error at 0 C after trim | within 1.0% | -0.17% | -0.016% | 0.15% | 0.14% |
| Error at 70 C after trim | within 1.0% | 0.32% | 0.198% | 0.12% | 0.28% |
| Untrimmed error at 27 C | reported only | -2.00% | -0.35% | 1.65% | 1.18% |
| Error at 70 C with DEM off | reported only | 0.17% | 0.193% | 0.03% | 0.21% |

The project adds rows of its own for the summing node, the trim range and the phase order.

| Project row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Lowest summing node, code 256, whole wake bench (wake) | -0.2 V or higher | -0.018 V | -0.013 V | -0.021 V |
| Lowest summing node at the first hold, code 0 (codes) | -0.2 V or higher | -0.093 V | -0.090 V | -0.102 V |
| Lowest summing node at the first hold, code 511 (codes) | -0.2 V or higher | -0.006 V | -0.003 V | -0.007 V |
| OUT at code 0 (codes) | 0.58 V or less | 0.5356 V | 0.5431 V | 0.5307 V |
| OUT at code 511 (codes) | 0.62 V or more | 0.6760 V | 0.6699 V | 0.6680 V |
| OUT p-p while TRIM moves from 0 to 511 with READY high (codes) | 1 mV or less | 0.40 mV | 1.44 mV (missed) | 1.01 mV (missed) |
| Boundary order and trim latch order (phases) | both 1 | 1, 1 | 1, 1 | 1, 1 |
| Phase delay d (phases), for information | | 438 ns | 880 ns | 268 ns |

![OUT and READY at wake-up, tt, schematic](doc/wake_tt.png)


## Use

You need the SKY130 kit in $PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command. On a fresh machine `.ci/run` installs the Python packages.

| Command | What it does |
|---|---|
| `make wake` | builds the sequencer, runs the whole macro from power-down release at tt, prints READY's cycle and OUT, and writes build/wake.png |
| `make test` | runs the tests of the measurement code and the sequencer's reset test and self-checking bench in Icarus |
| `make signoff` | runs `signoff run signoff/coeta.toml`, every bench at every corner |

`signoff` judges every row of the specification on the transistors. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Bench times

Each bench's wall time in the work-tree run, with eight simulations sharing the eight cores, and the CPU minutes of all its runs. The whole `signoff run` took 61 minutes of wall time and 367 CPU minutes, twice the 30-minute aim, so the heavy benches are the first place to look for time.

| Bench | Runs | Wall time a run | CPU minutes |
|---|---|---|---|
| trim | 20 samples at tt | 6.3 to 8.1 min | 146 |
| wake | 3 corners | 19 to 21 min | 61 |
| codes | 3 corners | 19 to 23 min | 63 |
| line | 3 corners | 19 to 21 min | 58 |
| startup | 3 corners | 10 to 11 min | 30 |
| powerdown | fast_hot | 4.7 min | 5 |
| phases | 3 corners | 1.1 min | 3 |
| tc, loop, ota, noise | 10 runs | under 1 min | 3 |
| sequencer (Icarus) | 1 | seconds | 0 |
| fault refgen_ratio (tc at 3 corners) | 3 | under 1 min | 1 |

## Open items

Every item still open is listed in signoff/pending, which CI prints.
