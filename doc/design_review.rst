Coeta plan review
=================

The plan was reviewed before design work by reviewers who had no part in it and
who read only the requirements and the plan. They worked concrete cases by
reading and arithmetic, and nothing was simulated at that stage. A second
reading of the plan added case T1. Each finding below is closed by a fix in the
design and is covered by the bench or test named beside it, or waits for the
step named there.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The core has no zero-TC point near 0.600 V. Held at 0.600 V its slope
       is about -0.4 mV/K, and at zero TC with unit gain OUT is about 0.75 V.
     - high
     - The core is designed for zero TC at its own level VCORE0, and the
       integrator gain G(mid) = 16 Cs / Ci(mid) = 0.600 / VCORE0 brings it to
       0.600 V.
     - ``tc.tc_ppm`` and ``wake.vout_v`` at tt, slow_cold and fast_hot
   * - R2
     - The first hold after wake-up starts from OUT at VSS and pulls the
       summing node 0.3 V to 0.5 V below VSS, which drains Ci.
     - high
     - OUT and Ch are precharged to VCORE in cycles 2 to 14. In phase 2 the
       right plate of Cs joins the summing node before its left plate moves.
     - ``wake.sum_min_0_v`` and ``wake.sum_min_511_v`` (the first hold
       after wake-up at each end of the code range) and ``wake.sum_min_v`` at
       mid-code, each at three corners, against the project rows
       ``summing_node_*`` (no lower than -0.2 V)
   * - R3
     - REF returning to VCM while the hold is closed moves OUT by about 58 mV
       for a whole conversion with READY high.
     - high
     - phasegen orders the boundary from delayed copies of CLK: the hold opens
       at the rising edge, REF returns d later and the reset closes at 3d.
       The trim latch opens at 4d, inside the reset phase (it opened at 2d
       until the merged build, see M3). VZ is one level that covers the
       whole hold.
     - ``phases.order_ok`` and ``phases.trim_latch_ok`` at three corners,
       against the project rows ``phase_order`` and ``trim_latch_order``;
       ``wake.ripple_mv`` over the settled conversions at tt
   * - R4
     - TRIM captured without synchronisation can reach the CDAC half-changed,
       or during the hold.
     - medium
     - Two-flop synchroniser in the sequencer, a new code only after two
       agreeing samples, released at the start of a conversion, and latched
       into the CDAC inside the reset phase.
     - the sequencer's self-checking bench in ``make test`` (TRIM changed at
       every cycle of a conversion, and one-cycle glitches); ``wake.glitch_mv``
   * - R5
     - A one-shot start-up pulse leaves the zero-current state reachable
       after a supply ramp or dip, and DC decks can converge to it.
     - high
     - A level-sensing device injects current while a mirrored unit current
       is below about a fifth of nominal but above zero; at zero current only
       a rising supply or power-down raises the sensor node. SU stays as an
       accelerator. The tc and loop benches print the core current and give
       no figure at zero current.
     - ``startup.settle_us`` from a ramp, a dip and PD release at three
       corners, with the sequencer running so that SU is over before the
       ramp; ``tc.icore_ua`` and ``loop.icore_ua``
   * - R6
     - The OTA stability bench checked the most stable configuration (reset),
       while the hold with 4 pF to 7 pF is the least stable.
     - high
     - The OTA is sized for the heaviest configuration, and its bench runs
       reset, integrate, step and hold at codes 0 and 511. Simulation showed
       that the least stable case is reset at code 511 (about 6.5 pF with
       unity feedback), not the hold, which the bench covers as well.
     - ``ota.pm_deg``, the minimum of eight cases, at three corners
   * - R7
     - A 0.3 mV step needs a CDAC unit below the kit's smallest MIM cell.
     - medium
     - One 2 um by 2 um unit cell (9.25 fF) for Cs, Ci and the CDAC, with Cs
       of 110 units and Ci(mid) of 2200 units.
     - the unit size in ``analog/cdac.sp``; ``wake.vout_v`` at three corners,
       where the cap corners move G
   * - R8
     - CI time had no room for the trim bench and the faults.
     - high
     - One ngspice session a sample from an active operating point, one
       conversion a temperature, the code computed from 1/Ci(code) and checked
       once, and no fault aimed at a sampled row.
     - timed ``.ci/run``; the bench times in the README
   * - T1
     - A trim change from 256 to 255 with READY high leaves the sequencer at
       the edge that starts period 0, the same edge at which the hold starts
       to open. If the code arrives first, the MSB moves while the hold is
       closed and pulls OUT towards 0.4 V for a whole conversion.
     - high
     - The trim bits pass a latch in swdrv that is transparent only in the
       LAT phase (period 0, from 2d to half a period), after the hold has
       opened and REF is back at VCM.
     - trim-code deck of the ``wake`` bench: TRIM moves from 0 to 511, every bit, in the middle of
       a conversion with READY high; ``wake.glitch_mv`` against the project
       row ``trim_change``, at three corners

Review of the first build
=========================

The first complete build was reviewed by reading its netlists, benches and
measurement code, rerunning its benches and reading their waveforms. The revised
plan was then reviewed once more (P1 to P5). Each finding below is fixed in the
design or its benches. The covering row or run is named beside it, and its
figures are in the README. P2 belongs to the real-number model, which is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The precharge switch tied OUT and Ch (3.2 pF at 0 V) to VCORE, which
       fell to 0.06 V. The start-up sensor fired, DA reached its clamp, and PD
       release settled in 342 us at slow_cold.
     - high
     - A 3.6 MOhm res_high_po string (64 segments of 0.35/50) in series with
       the precharge switch, a time constant of about 12 us. VCORE now dips to
       0.62 V and the sensor node stays below 0.03 V. The row still missed on
       the merged build for another cause, M1.
     - ``startup.settle_us`` (ramp, dip, slow ramp and PD release) at three
       corners against ``core_startup``; ``wake`` bench
   * - Q2
     - The hold closed 14.4 us after the REF step with OTAOUT still 1.13 mV
       away at slow_cold, so OUT overshot by 0.86 mV.
     - high
     - An 18-period conversion with exactly 16 samples. REF is at VSS through
       periods 16 and 17, and the hold closes only in the low half of period
       17, about 46 us after the step. READY rises at cycle 33. This costs no
       current, while more OTA bias would have.
     - ``wake.ripple_mv`` at three corners against the project row
       ``ripple_corners``; ``phases`` bench
   * - Q3
     - OUT drooped by 37 uV a period at slow_cold with no physical cause.
     - medium
     - It was numerical at tt and slow_cold: ngspice's gmin of 1e-12 S across
       every junction. gmin=1e-15 is a setting of every whole-macro deck. At
       fast_hot a real droop of 39 uV a period remained, from the clear
       switch's leakage, which is now two 0.42/4 devices in series.
     - ``droop`` bench at three corners; ``ripple_corners``
   * - Q4
     - Whole-macro decks at ``tran 20n`` took 20 minutes and were still 0.27 mV
       to 0.38 mV off on OUT.
     - high
     - Every whole-macro deck takes its settings from
       ``benches/macro_settings.inc``: a 0.2 us bound, the default reltol and
       gmin=1e-15. The trim bench has its own settings file, with trtol=3 and
       0.2 us from a comparison against 0.1 us, and runs a conversion whose
       latches moved again at trtol=1. ``make reference`` reruns the
       whole-macro benches at reltol=1e-4 and compares.
     - ``make reference``; the README's accuracy section gives the runs that
       were made and those that were not. The trim bench runs at trtol=3,
       with that rerun, and Gear integration (M2, P5 and D9)
   * - Q5, P1
     - Power-down entered after k samples took SUM about 33 mV lower for each
       sample, and to about -0.53 V from the hold.
     - high
     - PD starts one clearing period in which the Ci reset closes with the OTA
       still on. phasegen also closes the reset whenever PD is high and cuts
       the OTA and biasgen two ramp delays later (one until M4), which orders
       an entry by RST_N too.
     - ``benches/powerdown.sp`` entering by PD in periods 15 and 17 and by
       RST_N inside the hold, at three corners (the powerdown bench at
       fast_hot, the wake bench at tt and slow_cold), against the project rows
       ``powerdown_entry_sum`` and ``powerdown_entry_sum_wake``
   * - Q6
     - The logic ran at 1.8 V at every corner.
     - medium
     - The d_cosim bridges swing to {vdd} and switch at {vdd}/2. Every bench
       drives its pins at its supply, scaled by the supply node where the
       bench moves it.
     - every whole-macro bench; ``line`` and ``powerdown`` rows
   * - Q7, P3
     - The trim spanned 127 mV to 140 mV, and OUT at code 511 was 2% below
       the capacitor ratio at slow_cold.
     - medium
     - The loss was not the OTA's swing. The first conversion after a change
       to code 511 ended its Ci reset with SUM 45 mV to 49 mV above REF,
       because the OTA slewed too slowly after the latch's kick. The OTA tail
       is doubled (same total current), biasgen has a follower that pulls VCM
       back after REF returns, Cs is 100 units and Ci(mid) 2021 units.
     - trim-code deck of the ``wake`` bench at three corners against the
       project rows
       ``trim_range``, ``trim_step``, ``trim_ratio_low``, ``trim_ratio_high``,
       ``trim_range_low`` and ``trim_range_high``
   * - Q8
     - The ota bench measured a stand-in network, and the loop, tc and noise
       benches loaded PGATE with two gates.
     - medium
     - The ota bench runs the OTA inside ``analog/integrator.sp`` and
       ``analog/cdac.sp`` with the wire loads and the gate load. The loop, tc
       and noise benches instantiate biasgen with the wire loads.
     - ``ota.pm_deg`` and ``loop.pm_deg`` at three corners
   * - Q9
     - The DEM-off figure was the core's static change in one state, not a
       trimmed output.
     - low
     - The DEM-off path is untrimmed at 27 C, trimmed by the ratio of Ci and
       read at 70 C. Its outputs are the DEM-on conversions moved by 16 Cs/Ci
       times state 0's VCORE less the mean of the 16 states, each solved as an
       operating point: 0.21 mV or less from frozen-rotation conversions on
       20 samples, with one trim code a step off.
     - ``trim.dem_off_pct`` over 20 samples
   * - Q10
     - The trim bench read OUT with the hold still closed.
     - low
     - OUT is read 2 us after the hold opens, and the 27 C check conversion is
       dropped.
     - ``trim.error_0c_pct`` and ``trim.error_70c_pct`` over 20 samples
   * - Q11
     - ``make test`` and ``make wake`` failed on a fresh machine for want of
       pytest and matplotlib.
     - high
     - The Makefile makes a venv from the first python3 on PATH and installs
       requirements.txt. ``make wake`` checks the tools and packages before it
       starts a simulation.
     - ``make test`` from a clean clone with an empty HOME; ``.ci/run``
   * - Q12
     - A late settling in the startup bench raised an error instead of giving
       a figure, and only a 50 us ramp ran.
     - low
     - Windows of 15 periods or more, and a 1.5 ms ramp on which the sensor
       acts alone.
     - ``startup.settle_us`` at three corners
   * - P4
     - LVS could not match res_high_po segments drawn by the kit's generator.
     - high
     - The segments are netlisted as res_high_po_0p35, the device that the
       extraction names, checked first on a one-segment layout. In the model
       set that is simulated it is res_high_po at w = 0.35, so the core level
       did not move.
     - ``lvs`` of signoff/refgen.toml; ``tc`` on the extracted refgen at
       three corners
   * - P5
     - The trim bench carried half of CI's CPU time.
     - medium
     - The 27 C check conversion and the DEM-off 0 C conversion, which no row
       reads, are dropped, and the bench ran at trtol=3 (error figures moved
       by 0.027 points or less on two samples) with Gear integration, until
       a VZ jump at trtol=3 put it back at trtol=1 (D9). It runs at trtol=3
       again, and a conversion whose VZ or trim bits moved runs again at
       trtol=1. The whole CI is still over the 45-minute bound; this finding
       stays open.
     - CI time in the README

Review of the merged build
==========================

The merged build (blocks revised for Q1 to Q12 and refgen drawn) missed three rows
in its clean-clone CI run. Tracing them, and two risks found while building it,
gave the findings below. M3 and M4 change the boundary and power-down order of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``core_startup`` missed at every corner (387 us at tt, no figure at
       slow_cold). The start-up figure read VCORE at the sampling edge, where
       it still carried 1.1 mV to 1.5 mV of the Cs kick in sampling periods and
       none in the others. The extracted refgen coupled VCORE 35 fF to the
       branch A drain, so each kick moved DA by 11 mV and the 10 kHz loop
       took most of the phase to recover.
     - high
     - VCORE takes the outer track of each channel with a rail beside it
       (under 2 fF to DA). The start-up figure reads the core at the end of
       phase 2 and prints the residue at the sampling edge apart
       (``kick_residue_mv``, 0.73 mV to 0.92 mV). The residue is above the
       architecture's 50 uV budget. Periods 1 to 15 each follow a sample and
       carry the same residue, while period 0 follows none; the trim removes
       the common part, and the accuracy rows and the model carry the rest and
       its drift.
     - ``startup.settle_us`` against ``core_startup`` at three corners
   * - M2
     - Trim samples 2 and 15 stopped on a flip of phasegen's VZ latch with
       its inputs idle.
     - high
     - Numerical: the trapezoidal rule at 0.2 us left a point-to-point
       ringing on the latch. The trim bench runs with Gear integration.
     - ``trim`` over 20 samples (accuracy_0c, accuracy_70c)
   * - M3
     - The trim latch kick took SUM to -0.187 V at fast_hot, 13 mV from the
       limit.
     - medium
     - The latch opens at 4d, one delay after the Ci reset closes, still
       inside the reset phase; SUM's lowest is -0.057 V at fast_hot.
     - ``summing_node_code511``, ``phase_order`` and ``trim_latch_order`` at
       three corners
   * - M4
     - An entry by RST_N cut the OTA 278 ns after the reset closed at
       fast_hot, less than the 0.4 us the reset needs to empty Ci.
     - medium
     - PDD follows PD through two ramp delays (529 ns at fast_hot).
     - ``benches/powerdown.sp`` entry by RST_N inside the hold, against
       ``powerdown_entry_sum`` and ``powerdown_entry_sum_wake``


Review of the drawn build
=========================

The drawn build (refgen extracted in every macro bench, three corners, 20
mismatch samples) was reviewed by reading its netlists, layout script,
configuration, benches and measurement code, by short latch and operating-point
decks, by ``make wake`` in a fresh clone, and by a whole ``.ci/run`` on a fresh
clone with an empty HOME. Each finding below is closed by the fix named, or
stays open with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - No bench checked the code that reaches the CDAC or the REF-step latch
       VZ. Four runs of a rotation-driver variant (8b9fe19) came out at other
       codes' levels, and a wrong code of about 20 codes would have passed
       both accuracy rows.
     - high
     - Every whole-macro bench saves B0..B8, TQ0..TQ8, LAT, HOLD and VZ, and
       its post script (measure.latchcheck) gives no figure when a latched
       code differs from the code on TQ when LAT closed, or VZ is high before
       the REF step. The trim bench reads the bits and VZ in every conversion
       (measure.trimrun). The four runs were rerun on 8b9fe19 and their cause
       is in doc/design_notes.md.
     - tests/test_latchcheck.py, tests/test_trimrun.py; wake with its
       trim-code deck, line, powerdown, startup and trim in every CI run
   * - D2
     - The bistables of the switching path were not robust: VZ was a gated SR
       latch that flipped numerically, and the nine trim latches shared one
       slow enable pair whose feedback beat the input when writing a 1.
     - high
     - See Latches and integration settings in doc/design_notes.md: VZ and
       the trim code in static elements with no fight, changing only at
       phasegen's delayed edges, and the whole-macro decks' integration
       settings chosen from the four reruns.
     - latch bench and its planted fault; phases rows at three corners
   * - D3
     - ``make wake`` failed in a fresh clone, since no simulating target built
       the layout; ``make layout-png`` ran a python without klayout.
     - high
     - wake, signoff, reference and crossings depend on the layout;
       layout-png runs KLAYOUT_PYTHON, the python that has klayout.
     - ``make wake`` and ``make test`` in a fresh clone with an empty HOME
   * - D4
     - The sequencer's bridge levels stayed at the corner's vdd when a bench
       moved VDD, and the startup bench dipped the supply with RST_N high.
     - medium
     - Bridges read and drive a share of the VDD node. Whole-macro supply
       events hold RST_N; the slow ramp and the dip with SU and PD low run on
       the core alone, in a deck of its own that the startup bench runs beside
       the macro's. The sequencer's leakage is stated
       beside the power-down row.
     - line and startup at three corners; tests/test_startup.py and
       tests/test_startup_bench.py
   * - D5
     - The trim step was computed, never simulated across the major carry.
     - medium
     - The codes deck converts at 255 as well; the row trim_carry judges
       OUT(256) - OUT(255) as 0.5 to 1.5 mean steps. trim_step stays on the
       step from the span (V2).
     - trim_carry at three corners; tests/test_cdac_netlist.py
   * - D6
     - line, startup, powerdown and codes_change gave figures when their
       stimulus missed.
     - medium
     - Each post script checks the holds, READY, the codes, the entry periods
       and each event's final level, and prints no figure otherwise.
     - tests/test_line.py, test_startup.py, test_powerdown.py, test_codes.py
   * - D7
     - The trim bench's code was untested, went on after an operating-point
       fallback, and kept gmin at 1e-12 S.
     - medium
     - Parsing and checks in measure/trimrun.py; a transient operating point
       or a failed gmin or source stepping stops the sample; gmin=1e-15.
     - tests/test_trimrun.py; the two-seed reference run in the README
   * - D8
     - OUT's temperature coefficient was about twice the core's and nowhere
       stated.
     - medium
     - The model carries each integrator term with its drift; the model
       bench prints OUT's box coefficient from three transistor conversions.
     - model bench; datasheet
   * - D9
     - CI took 46.8 minutes, over its 45-minute bound, before the model, latch
       and flow benches.
     - medium
     - refgen is signed off first; codes and codes_change are one deck,
       which runs in the wake bench's worker from the start; startup is
       shorter; wake ends one conversion earlier. The README records each
       bench's time. The whole-macro decks take a 0.2 us bound, and the
       power-down entry deck runs beside the wake bench's decks at tt and
       slow_cold; the trim bench takes its DEM-off figures from operating
       points; the wake bench's decks run side by side; each rotation line
       has one inverter; the core alone runs in a deck of its own; the
       model bench runs its macro conversions beside its block runs; the
       macro benches simulate refgen's extraction without its capacitors
       under 0.1 fF and its shorted dummies, about a fifth less time. Open:
       the clean-clone run of 4a4f1d2 took 85.2 minutes and 576
       job-minutes, under CI's 120 but over the 45-minute bound; the runs
       from 3ce97f8 to dbef551 took 107.9 to 204.5 minutes, bound by their
       total work, as the machine's speed varied. Gear integration at
       chgtol=1e-15, which D2 needs, costs about 75% more time points.
       trtol=3 in the whole-macro decks let VZ jump, and in the trim deck it
       let sample 19's VZ jump, so the trim deck runs such a conversion
       again at trtol=1; trtol=7 in the trim bench moved its figures; no
       chgtol between 1e-15 and the default held the latch bench's latches;
       device bypass moved the first held OUT by 0.30 mV.
     - the clean-clone CI run in the README; doc/design_notes.md, CI time
   * - D10
     - The README misplaced the trim latch and the reset in the boundary order
       and called the Cs kick the same in every period; the design notes ran to
       75 KB of tables of tries.
     - low
     - Sentences corrected; the notes condensed to failures with cause, fix
       and run.
     - reading
   * - D11
     - The injector was said to restart the core below a fifth of nominal
       current; a core at zero current, with the supply steady and PD low,
       stays off.
     - low
     - Statements narrowed; circuit unchanged.
     - reading

Review of the plan for the model, logic and datasheet
=====================================================

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A VZ or trim code taken straight from the sequencer would race P2A and
       the hold and leave about 1.7 mV in Ci.
     - high
     - VZ and the code still change only at phasegen's delayed edges.
     - phases rows; latch bench; the latch checks of D1
   * - V2
     - A step judged at the 255 to 256 carry is decided by the simulator
       (3 uV inside the limit).
     - high
     - trim_step stays on the span; the carry is judged in mean steps.
     - the trim-code deck at three corners
   * - V3
     - A latch bench driven by the sequencer cannot place its own edges and
       needs about 430 periods a corner.
     - medium
     - The latch bench runs on stand-in enables with LAT every period.
     - latch bench and its fault
   * - V4
     - The CI budget did not add up.
     - medium
     - The README's bench-time table counts every bench and fault rerun.
     - the measured CI time
   * - V5
     - The sequencer's flip-flops on VDD leak 0.2 uA to 0.4 uA at ff, 70 C,
       more than the 100 nA power-down row, and the d_cosim view draws none.
     - medium
     - The row stays on the analog macro as the specification words it; the
       README and datasheet give the VDD pin's total with the sequencer's
       leakage from the kit's ff Liberty.
     - powerdown row; flow bench figures; datasheet
