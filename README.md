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

RESULTS_TABLE

## Use

You need the SKY130 kit in $PDK_ROOT, ngspice 45 with d_cosim, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command. On a fresh machine `.ci/run` installs the Python packages.

| Command | What it does |
|---|---|
| `make wake` | builds the sequencer, runs the whole macro from power-down release at tt, prints READY's cycle and OUT, and writes build/wake.png |
| `make test` | runs the tests of the measurement code and the sequencer's reset test and self-checking bench in Icarus |
| `make signoff` | runs `signoff run signoff/coeta.toml`, every bench at every corner |

`signoff` judges every row of the specification on the transistors. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Bench times

BENCH_TIMES

## Open items

Every item still open is listed in signoff/pending, which CI prints.
