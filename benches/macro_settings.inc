* Whole-macro deck settings

* The XSPICE devices force trtol=1, so the step bound and reltol set the accuracy. At
* 0.1 us and the default reltol every wake figure was within 31 uV of a run at
* reltol=1e-4 and 0.2 us. The bound is 0.2 us: against 0.1 us it moved the wake deck's
* OUT at tt by -4 uV, its ripple by +0.6 uV and its summing node by -1 uV, with 13% fewer
* time points (65,252 against 74,671; refgen extracted, 2026-12-25), since between the
* clock edges the bound sets the step. reltol stays at ngspice's default of 1e-3 here, so
* that the reference configuration's reltol=1e-4 is not overridden.
* gmin is lowered from 1e-12 S to 1e-15 S because ngspice puts it across every junction:
* at 1e-12 S it moved the held OUT by +5 uV a period at tt and -37 uV a period at
* slow_cold, against -0.05 uV a period from the junctions' own leakage (droop bench).
.options gmin=1e-15
.param tran_step=0.2u
.csparam tran_step=tran_step

* Gear integration with chgtol at 1e-15 C, so that no latch takes its other state within
* one time step. In the clean-clone CI run of 8b9fe19 the trim latch and VZ jumped to
* their other state in one 2 ns to 7 ns step with every input still, and the trapezoidal
* rule then rang about it. Gear alone still let latches jump, in the trim deck at
* trtol=3 and in the latch bench at trtol=1. The truncation check scales its charge tolerance with
* max(|q|, chgtol), and a minimum latch node holds less than the default 1e-14 C.
* On 8b9fe19 with these settings (refgen extracted, 2026-12-24) the four failing runs kept
* their code and VZ at every time point: line at tt 0.499 mV/V, codes at slow_cold ratio0
* 0.8881, trim samples 11 and 16 (run at trtol=1) errors of -0.06% to 0.25%. The cost is about 45% more
* time points than Gear alone (line at tt). trtol is not set, since the XSPICE devices
* force it to 1.
.options method=gear chgtol=1e-15
