# Coeta build, tests and sign-off

CONFIG := signoff/coeta.toml
PYTHON ?= python3

.PHONY: all rtl test wake signoff clean

all: rtl

include mk/rtl.mk
include mk/layout.mk

# Unit tests of the measurement code and the sequencer
test: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run_reset.sh
	bash tests/rtl/run_sequencer.sh

# Wake-up of the whole macro at typical, with a plot
wake: rtl
	signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/coeta.sim.wake/spec/wake/tt/wake.dat build/wake.png

# Every check of the sign-off
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
