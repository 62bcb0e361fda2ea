* Whole-macro deck settings

* The XSPICE devices force trtol=1, so the step bound and reltol set the accuracy. At
* 0.1 us and the default reltol every wake figure was within 31 uV of a run at
* reltol=1e-4 and 0.2 us. reltol stays at ngspice's default of 1e-3 here, so that the
* reference configuration's reltol=1e-4 is not overridden.
* gmin is lowered from 1e-12 S to 1e-15 S because ngspice puts it across every junction:
* at 1e-12 S it moved the held OUT by +5 uV a period at tt and -37 uV a period at
* slow_cold, against -0.05 uV a period from the junctions' own leakage (droop bench).
.options gmin=1e-15
.param tran_step=0.1u
.csparam tran_step=tran_step
