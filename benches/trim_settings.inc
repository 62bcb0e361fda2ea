* Trim bench simulator settings

* The trim deck has no XSPICE device, so ngspice would keep trtol=7, which lets coarse
* steps through on the held output. Set trtol=1, as XSPICE decks get.
.option klu trtol=1

* A 0.2 us step moved OUT by 9 uV to 89 uV against 0.1 us in two seeded samples at tt,
* and costs a fifth less.
.param tran_step=0.2u
