# Refgen layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: build/gds/refgen.gds

# Magic reads the script from build/layout, where it also leaves the .mag cells
build/gds/refgen.gds: layout/refgen.tcl
	@mkdir -p build/layout build/gds
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/refgen.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# Picture of the layout for the documents
layout-png: build/gds/refgen.gds
	$(PYTHON_EXE) layout/plot_refgen.py $< doc/refgen_layout.png
