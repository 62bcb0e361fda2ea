* Model bench simulator settings

* Gear integration with chgtol at 1e-15 C, as in the trim bench. With
* Gear at trtol=3 and the default chgtol, the macro conversion at fast_hot and 27 C lost
* CDAC bit 8 at 6.006 periods, within one 10 ns time step, with LAT low and TQ8 high, and
* slow_cold lost bit 0 in the same way (the transmission-gate latch of that build): a
* minimum latch node holds less charge than the default chgtol, so the truncation check
* did not watch it.
.option klu trtol=3 method=gear chgtol=1e-15

* The step is a bound only, since the truncation error sets the step.
.param tran_step=0.2u
