# Coeta build, tests and sign-off

CONFIG := signoff/coeta.toml

# Python environment
# The venv is made from whatever python3 comes first on PATH, and its bin then goes first
# on PATH, so signoff's post scripts run with the same numpy.
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export TMPDIR ?= /tmp

.PHONY: all setup tools rtl test wake signoff reference crossings plot-runs plots clean

all: setup rtl

include mk/rtl.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/model.mk

# Venv with the project's own imports
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@test -n "$(HOST_PYTHON)" || { echo "setup: no python3 on PATH"; exit 1; }
	@echo "setup: making $(VENV) from $(HOST_PYTHON)"
	$(HOST_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	$(PYTHON) -c "import numpy, pytest, matplotlib; print('setup: numpy', numpy.__version__, 'pytest', pytest.__version__, 'matplotlib', matplotlib.__version__)"
	@touch $@

# Tools the benches need, checked before any long run
tools: setup
	@bash scripts/check_tools.sh

# Unit tests of the measurement code and the sequencer
test: setup rtl
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run_reset.sh
	bash tests/rtl/run_sequencer.sh

# Wake-up of the whole macro at typical, with a plot
# WAKE_DECKS=wake leaves out the trim-code deck that the wake bench runs after the wake-up
wake: tools rtl layout pex
	WAKE_DECKS=wake signoff sim $(CONFIG) wake --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/coeta.sim.wake/spec/wake/tt/wake.dat build/wake.png

# Every check of the sign-off
signoff: tools rtl layout pex
	signoff run $(CONFIG)

clean:
	rm -rf build

# Datasheet plots
# plot-runs simulates tc and line at three corners and noise and wake at tt; plots draws
# from PLOT_RUNS, which can also be the output folder of a whole sign-off run.
PLOT_RUNS ?= build/plots/corners build/plots/tt
TRANSFER ?= build/model/transfer.txt
plot-runs: tools rtl layout pex
	signoff sim $(CONFIG) tc line --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/plots/corners
	WAKE_DECKS=wake signoff sim $(CONFIG) noise wake --corner tt -j $(JOBS) --out build/plots/tt
plots: setup
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUNS) --transfer $(TRANSFER)
