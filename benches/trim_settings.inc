* Trim bench simulator settings

* The trim deck has no XSPICE device, so ngspice would keep trtol=7, which lets coarse
* steps through on the held output. Set trtol=1, as XSPICE decks get.
.option klu trtol=1
.param tran_step=0.1u
