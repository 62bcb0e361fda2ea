# Refgen layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The venv has no klayout, so the picture is drawn by the python that has it
KLAYOUT_PYTHON ?= $(firstword $(PYTHON_EXE) $(wildcard /opt/eda/bin/python3) $(HOST_PYTHON))

.PHONY: layout pex layout-png
all: layout pex
layout: build/gds/refgen.gds

# The extraction is no part of layout, because the layout fault's build must give a GDS that
# only LVS refuses, and signoff extract refuses it first.
pex: build/layout/refgen_pex.spice

# Magic reads the script from build/layout, where it also leaves the .mag cells
build/gds/refgen.gds: layout/refgen.tcl
	@mkdir -p build/layout build/gds
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/refgen.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# Extraction that the macro benches simulate
# signoff extract gives Magic's flat extraction with the schematic's net names, which the
# benches probe (xref.y, ao); pex_netlist.py thins it.
build/layout/refgen_pex.spice: build/gds/refgen.gds analog/refgen.sp signoff/refgen.toml scripts/pex_netlist.py
	@mkdir -p build/layout
	rm -f build/extracted/refgen.spice $@
	signoff extract signoff/refgen.toml refgen
	$(HOST_PYTHON) scripts/pex_netlist.py build/extracted/refgen.spice $@

# Picture of the layout for the documents
layout-png: build/gds/refgen.gds
	@$(KLAYOUT_PYTHON) -c "import klayout.lay" || { echo "layout-png: $(KLAYOUT_PYTHON) has no klayout module; set KLAYOUT_PYTHON"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot_refgen.py $< doc/refgen_layout.png
