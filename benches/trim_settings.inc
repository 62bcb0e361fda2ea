* Trim bench simulator settings

* The trim deck has no XSPICE device, so ngspice would keep trtol=7. It runs at trtol=3:
* against trtol=1 that moved every error figure of seed 1 at tt by 0.017 points or less,
* under 3% of the accuracy rows' margin of about 0.7 points, and took a fifth off the
* DEM-on conversions.
.option klu trtol=3

* The step is a bound only: the truncation error sets the step. At 0.5 us and 1 us OUT
* moved by 9 uV and 16 uV against 0.2 us and the conversion took no less time.
.param tran_step=0.2u
