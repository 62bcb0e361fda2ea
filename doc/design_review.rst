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
     - ``codes.sum_min_0_v`` and ``codes.sum_min_511_v`` (the first hold
       after wake-up at each end of the code range) and ``wake.sum_min_v`` at
       mid-code, each at three corners, against the project rows
       ``summing_node_*`` (no lower than -0.2 V)
   * - R3
     - REF returning to VCM while the hold is closed moves OUT by about 58 mV
       for a whole conversion with READY high.
     - high
     - phasegen orders the boundary from delayed copies of CLK: the hold opens
       at the rising edge, REF returns d later, the trim latch opens at 2d and
       the reset closes at 3d. VZ is one level that covers the whole hold.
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
       every cycle of a conversion, and one-cycle glitches); ``codes.glitch_mv``
   * - R5
     - A one-shot start-up pulse leaves the zero-current state reachable
       after a supply ramp or dip, and DC decks can converge to it.
     - high
     - A level-sensing device injects current while a mirrored unit current
       is below about a fifth of nominal. SU stays as an accelerator. The tc
       and loop benches print the core current and give no figure at zero
       current.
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
     - ``codes`` bench: TRIM moves from 0 to 511, every bit, in the middle of
       a conversion with READY high; ``codes.glitch_mv`` against the project
       row ``trim_change``, at three corners
