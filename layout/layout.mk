# Layout targets (included by the top Makefile): Magic Tcl scripts from the kit's device
# generators; output under build/layout/ only.
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/srr_bank.gds

build/layout/srr_bank.gds: layout/srr_bank.tcl
	mkdir -p build/layout
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) layout/srr_bank.tcl > build/layout/srr_bank.log 2>&1
	@grep -q "srr_bank: layout written" build/layout/srr_bank.log || (tail -20 build/layout/srr_bank.log; exit 1)

# the cell's picture in doc/ (committed)
layout-png: build/layout/srr_bank.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_bank.gds doc/srr_bank.png
