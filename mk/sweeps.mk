# Sweeps too long for CI, whose results go in the README

# wake runs the trim-code deck too
REF_BENCHES ?= wake line startup powerdown
REF_CORNERS ?= tt,slow_cold,fast_hot
CROSS_BENCHES ?= tc loop ota phases latch
CROSS_CORNERS ?= ff_lowv_hot,ss_lowrc,ff_highrc
JOBS ?= $(shell nproc)
REF_OUT ?= build/reference

# Whole-macro benches at the CI settings and at reltol=1e-4
reference: tools rtl layout pex
	signoff sim $(CONFIG) $(REF_BENCHES) --corner $(REF_CORNERS) -j $(JOBS) --out $(REF_OUT)/ci
	signoff sim sweeps/reference.toml $(REF_BENCHES) --corner $(REF_CORNERS) -j $(JOBS) --out $(REF_OUT)/ref
	$(PYTHON) scripts/compare_reference.py $(REF_OUT)/ci/spec/values.csv $(REF_OUT)/ref/spec/values.csv

# Each block's shortest bench at the crossings
crossings: tools rtl layout pex
	signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) -j $(JOBS) --out build/crossings
	cat build/crossings/spec/table.md
