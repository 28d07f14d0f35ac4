# Layout targets (included by the top Makefile): Magic Tcl scripts from the kit's device
# generators; output under build/layout/ only.
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/srr_bank.gds build/layout/srr_osc.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1
	@grep -q "$*: layout written" build/layout/$*.log || (tail -20 build/layout/$*.log; exit 1)

# the cells' pictures in doc/ (committed)
layout-png: build/layout/srr_bank.gds build/layout/srr_osc.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_bank.gds doc/srr_bank.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_osc.gds doc/srr_osc.png
