* Whole-macro deck settings

* The XSPICE devices force trtol=1, so the step bound and reltol set the accuracy. At
* 0.1 us and the default reltol every wake figure was within 31 uV of a run at
* reltol=1e-4 and 0.2 us. A reference run replaces this file.
.options reltol=1e-3
.param tran_step=0.1u
.csparam tran_step=tran_step
