# Coeta voltage reference, datasheet

Coeta is a MOS-only voltage reference hard macro in SKY130 for the always-on domain. It gives 0.600 V after a single-point trim at 27 C, drives a gate load of up to 1 pF, draws about 3 uA from a 1.62 V to 1.98 V supply, and returns from power-down with READY at a fixed count of its 32.768 kHz clock.

A weak-inversion core (refgen) adds the PTAT difference of two nfet_01v8 devices at unequal current density to the Vgs of an output transistor. Its current comes from 16 matched pfet_01v8 units in a 1:10:5 ratio that rotate one position every clock cycle (dynamic element matching, DEM), so their mismatch becomes a ripple at the clock rate. A switched-capacitor integrator samples the core once in each of the 16 rotation states, sums the samples on Ci and hands G times their mean to a hold capacitor that drives OUT, with G = 16 Cs / Ci(code). Ci includes a 9-bit CDAC, which is the trim. A SystemVerilog sequencer steps the rotation, the integrator's phases and power-down.

```
 CLK ──┬──────────────┐  ┌──────────┐ VCORE ┌──────────────────────┐   ┌──────┐  OUT
 PD ───┼─►┌─────────┐ │  │ refgen   ├──────►│ integrator, Cs, Ci   ├──►│ hold ├──►
 RST_N─┼─►│sequencer│ │  │ 16 units │       │ OTA, 9-bit CDAC      │   └──────┘
 TRIM ─┼─►│  (SV)   ├─┼─►│ loop amp │       └──────────▲───────────┘
       │  └────┬────┘ │  └────┬─────┘ PGATE ┌───────┐  │ VCM, bias
       │       ▼      ▼       └────────────►│biasgen├──┘
       └──► phasegen, swdrv ──► switches    └───────┘      READY ◄── sequencer
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | substrate |
| CLK | input | 32.768 kHz clock of the always-on domain |
| RST_N | input | sequencer reset, asserted asynchronously (the macro powers down at once), released synchronously |
| PD | input | power-down, active high, taken at the next rising edge of CLK |
| DEM_EN | input | 1 in normal operation; 0 freezes the rotation at state 0 for characterisation |
| TRIM[8:0] | input | trim code, mid-code 256, OUT rises with the code; synchronised and applied at the start of a conversion |
| OUT | output | 0.600 V after trim, for a gate load of up to 1 pF; at VSS in power-down |
| READY | output | high while OUT is valid |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply VDD | 1.62 V to 1.98 V |
| Temperature | 0 C to 70 C |
| CLK | 32.768 kHz, about 50% duty cycle, swinging VSS to VDD |
| Load on OUT | a MOS gate of up to 1 pF; no DC load |
| Supply ramp | hold PD or RST_N asserted until VDD is within 1.62 V to 1.98 V, since READY is a count and does not watch the core |
| PD | taken at the next rising edge of CLK; while active, that edge starts one clearing period (Ci emptied, READY low) and power-down follows at the edge after it |
| RST_N | low powers the macro down at once, without a clock, and clears the sequencer |
| TRIM | hold each new code for at least two clock periods; it is taken after two agreeing samples |

## Electrical characteristics

Unless stated, each figure comes from the clean-clone CI run of commit 4a4f1d2 (`.ci/run`, started 07:59 UTC on 2026-12-27, SIGNOFF PASS), with refgen simulated as its extracted layout, less its capacitors under 0.1 fF and its shorted dummies, and every other block as its schematic with estimated wire loads. Minimum and maximum are over the three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, passives high) and fast_hot (ff, 1.98 V, 70 C, passives low). Mismatch figures come from 20 fixed-seed samples at tt, given as the mean and three standard deviations.

| Parameter | Condition | Min | Typ | Max | Source |
|---|---|---|---|---|---|
| OUT, untrimmed, code 256 | corners | 0.5938 V | 0.5990 V | 0.6072 V | wake bench, extracted refgen |
| OUT, untrimmed, code 256, mismatch | tt, 3 sigma about the mean | -2.56% | -0.54% | | trim bench, 20 samples |
| OUT error after trim at 27 C | 0 C, mismatch, mean and 3 sigma | -0.11% | -0.065% | | trim bench, 20 samples |
| OUT error after trim at 27 C | 70 C, mismatch, mean and 3 sigma | | 0.250% | 0.31% | trim bench, 20 samples |
| OUT error after trim, DEM off | 70 C, mismatch, mean and 3 sigma | | 0.250% | 0.30% | trim bench, 20 samples, static core states, refgen extracted |
| OUT temperature coefficient, box, 0 C to 70 C | corners, code 256 | 25.7 ppm/C | 43.6 ppm/C | 72.6 ppm/C | model bench, three transistor conversions |
| Core temperature coefficient, mean of 16 states | corners | 12.4 ppm/C | 25.5 ppm/C | 48.7 ppm/C | tc bench, extracted refgen |
| Active current, analog macro | corners, one conversion | 2.58 uA | 3.07 uA | 3.88 uA | wake bench |
| Active current, sequencer | 32.768 kHz, tt Liberty | | 0.35 uA | | flow power report |
| Active current, VDD pin | tt | | 3.42 uA | | analog plus sequencer |
| Power-down current, analog macro | corners, CLK running | 0.14 nA | 0.20 nA | 0.51 nA | powerdown deck (powerdown bench at fast_hot, wake bench at tt and slow_cold) |
| Power-down current, sequencer leakage | ff_100C_1v95 Liberty | | | 3.87 uA | flow bench, an upper bound for 70 C |
| Line regulation, 1.62 V to 1.98 V | corners | 0.17 mV/V | 0.48 mV/V | 1.00 mV/V | line bench |
| Held OUT moved by a 0.36 V supply step, until the next refresh | corners, 1 pF PMOS gate load to VDD | 80 mV | | 100 mV | line bench waveform |
| Ripple at OUT, peak to peak | corners, one settled conversion | 0.18 mV | 0.22 mV | 0.33 mV | wake bench |
| Noise, 0.1 Hz to 10 Hz | tt | | 28.7 uVrms | | noise bench, an estimate from .noise of refgen |
| Wake-up, PD sampled low to READY | every corner | 33 cycles | 33 cycles | 33 cycles | wake bench |
| OUT at READY against settled | corners | 0.000005% | | 0.017% | wake bench |
| Core start-up, worst event | corners | 234.9 us | 265.5 us | 265.5 us | startup bench |
| Trim range, scaled to 0.600 V | corners | 153.9 mV | 153.9 mV | 155.2 mV | wake bench, trim-code deck |
| Trim step at mid-code, scaled to 0.600 V | corners | 0.2966 mV | 0.2966 mV | 0.2982 mV | wake bench, trim-code deck |
| Trim step over the code range, trimmed part | tt | 0.263 mV | 0.297 mV | 0.339 mV | model, `make model-records` |
| Major carry, 255 to 256 | corners | 1.001 steps | 1.015 steps | 1.015 steps | wake bench, trim-code deck |
| First result after a 0 to 511 move | corners, against the second | -0.159% | 0.002% | 0.002% | wake bench, trim-code deck |
| Load on OUT | | | | 1 pF | gate load in every bench |

The output drifts about twice as much as the core at tt. The model bench splits OUT's drift into its terms: the core's 16-state mean, and the summing node's parasitic Cp, which carries -Cp·VCM/Ci into the result while VCM falls with temperature (about 0.35 V at 0 C to 0.29 V at 70 C at tt). The OTA's offset, the Cs kick residue and the switch charge add little (doc/design_notes.md, Model). The trim sets the level only, so the temperature coefficient is that of the part as built.

The sequencer is not simulated at transistor level: the macro benches run it as a d_cosim view that draws no current. Its current comes from the stock OpenROAD flow's power report at the typical Liberty and 32.768 kHz, and its leakage from the kit's sky130_fd_sc_hd ff_100C_1v95 Liberty summed over the routed cells, an upper bound for 70 C since no cooler ff view exists. The VDD pin's total is the analog figure plus these.

## Wake-up and power-down timing

Wake-up counts from the rising edge that samples PD low (cycle 0). SU pulses the core in cycles 1 and 2, OUT and Ch are precharged towards VCORE through 3.6 MOhm in cycles 2 to 14, Ci is held in reset from cycle 0 to 14, the first conversion runs in cycles 15 to 32, and READY rises at cycle 33. A conversion takes 18 periods: 16 samples, one in each rotation state, the REF step in period 16, and the hold in the low half of period 17, so OUT is refreshed every 549 us.

| Event | READY | OUT |
|---|---|---|
| PD sampled low (cycle 0) | rises at cycle 33 (1.007 ms) | first result at cycle 33, within 0.017% of the settled value |
| RST_N released with PD low | rises 36 rising edges after the release (two synchroniser edges, then cycle 0) | as above |
| PD sampled high while active | falls at once | a clearing period, then power-down at the next edge; OUT to VSS |
| PD high for one period while active | clearing period, then a new wake-up from the edge that samples PD low, READY at cycle 33 | |
| RST_N low | falls at once | power-down at once, OUT to VSS |
| TRIM changed with READY high | stays high | moves only at the hold of the first conversion that starts after two agreeing samples; that result is within 0.16% of the new code's settled level, and the next one settled |

## Trim

OUT is inversely proportional to Ci, and Ci(code) = 1766 + 511 - code unit cells of 9.25 fF. You trim at one point, at 27 C:

1. Set TRIM to 256, wake the macro and wait for READY and one more conversion.
2. Measure OUT as OUT256.
3. Take code = round(2277 - 2021 x OUT256 / 0.600), limited to 0 to 511, and write it to TRIM.

For example, OUT256 = 0.5950 V gives 2277 - 2004.2 = 272.8, so code 273, whose Ci is 2004 units and whose OUT is 0.5950 x 2021 / 2004 = 0.60005 V. The step is 0.600 V / Ci(code) scaled to the target, 0.263 mV to 0.339 mV (real-number model, `make model-records`) over the code range (0.297 mV at mid-code). The trim sets the level only, not the temperature coefficient.

## Layout

| Item | Value |
|---|---|
| refgen, drawn in Magic | 39,374 um2 (`signoff run signoff/refgen.toml` in the CI run above) |
| refgen DRC (KLayout and Magic) and LVS | zero errors in KLayout's deck and in Magic's, LVS matched, SIGNOFF PASS in the CI run above; the extracted wiring is simulated in every macro bench |
| Other blocks | schematic, simulated with junction areas and estimated wire loads; not drawn yet |

![refgen layout](refgen_layout.png)

## Plots

scripts/plot_datasheet.py draws these from the run folders of the CI run above (`make plots PLOT_RUNS=build/signoff/coeta`), and the trim transfer from the model's record (`make model-records`).

![Core output over temperature, 16 rotation states and their mean at three corners](core_temperature.png)

![Trim transfer and its step over the code range, real-number model at tt](trim_transfer.png)

![Wake-up at tt](wake_tt.png)

![Line regulation at three corners](line.png)

![Noise density at OUT, an estimate from .noise of refgen at tt](noise_estimate.png)

## Open items

- The sequencer's current (0.35 uA) is over its 0.1 uA budget, and its leakage bound (3.87 uA at the kit's 100 C ff view) dominates the VDD pin in power-down.
- OUT's temperature coefficient at fast_hot, 72.6 ppm/C, is above the 60 ppm/C stretch goal that the specification sets for the core.
- The noise estimate, 28.7 uVrms, misses the 15 uVrms stretch goal.
- The Cs kick leaves 0.8 mV to 0.9 mV on VCORE at the sampling edge, against a budget of 50 uV; the trim removes its common part.
- A supply step reaches the held OUT until the next refresh: in the line bench's waveforms (CI run of f7cd76e, extracted refgen) the 0.36 V step moved OUT by 80 mV to 100 mV at the three corners through the 1 pF PMOS gate load, which couples OUT to VDD, for up to one conversion (549 us). The line regulation figure is read after the next hold and does not show it.
- Only refgen is drawn; the other blocks are schematics with estimated wire loads.
