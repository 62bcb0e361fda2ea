* Trim bench simulator settings

* The trim deck has no XSPICE device, so ngspice would keep trtol=7, which moved OUT by
* 2.2 mV at 27 C (seed 1, tt). It runs at trtol=3, which against trtol=1 moved the DEM-on
* error figures of seeds 1 and 3 by 0.027 points or less; trtol=1 took 17% longer on one.
* At trtol=3 the closed VZ latch of sample 19 took its other state in one 77 ns step at 0 C
* (CI run of 335cf60), so benches/trim.py runs any conversion whose VZ or trim bits moved
* again at trtol=1, where that one held.
* Gear with chgtol at 1e-15 C, as in the whole-macro decks, because a minimum latch node
* holds less charge than the default chgtol of 1e-14 C, so the truncation check did not
* watch it. Trim and VZ latches took their other state within one step with every input
* still: samples 2 and 15 of e44ee95 (trapezoidal rule), samples 11 and 16 of 8b9fe19 (Gear
* at the default chgtol), and samples 7 and 17 of the clean-clone CI run of f7cd76e
* (trapezoidal rule at chgtol=1e-15). gmin is 1e-15 S as in the whole-macro decks, since
* 1e-12 S across every junction moved the held OUT by -37 uV a period at slow_cold.
.option klu trtol=3 method=gear chgtol=1e-15 gmin=1e-15

* The step is a bound only, since the truncation error sets the step. At 0.5 us and 1 us
* OUT moved by 9 uV and 16 uV against 0.2 us and the conversion took no less time.
.param tran_step=0.2u
