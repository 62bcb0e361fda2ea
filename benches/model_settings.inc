* Model bench simulator settings

* Gear integration at trtol=1. At the trim bench's trtol=3, the macro conversion at fast_hot
* and 27 C lost CDAC bit 8 at 6.006 periods, within one 10 ns time step, with LAT low and
* TQ8 high, and slow_cold lost bit 0 in the same way; at trtol=1 both bits held.
.option klu trtol=1 method=gear

* The step is a bound only, since the truncation error sets the step.
.param tran_step=0.2u
