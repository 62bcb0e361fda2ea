* Trim bench reference settings

* The same deck at reltol=1e-4, for the comparison that checks the CI settings of
* benches/trim_settings.inc. Select it with TRIM_SETTINGS=benches/trim_reference.inc.
.option klu trtol=1 reltol=1e-4 method=gear chgtol=1e-15 gmin=1e-15
.param tran_step=0.1u
