# Layout targets (included by the top Makefile): Magic Tcl scripts from the kit's device
# generators; output under build/layout/ only.
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract

layout: build/layout/srr_bank.gds

build/layout/srr_bank.gds: layout/srr_bank.tcl
	mkdir -p build/layout
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) layout/srr_bank.tcl > build/layout/srr_bank.log 2>&1
	@grep -q "srr_bank: layout written" build/layout/srr_bank.log || (tail -20 build/layout/srr_bank.log; exit 1)

# the cell's picture in doc/ (committed)
layout-png: build/layout/srr_bank.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_bank.gds doc/srr_bank.png

# the drawn cells' netlists for the receiver's benches: Magic's flat C-only extraction, fingers
# merged and the calculated tank resistance back-annotated (layout/reduce_ext.tcl)
extract: build/extracted/srr_bank_sim.spice

build/extracted/srr_bank_sim.spice: build/layout/srr_bank.gds layout/extract_c.tcl layout/reduce_ext.tcl layout/srr_bank.rback
	mkdir -p build/extracted
	CELL=srr_bank magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_c.tcl > build/layout/srr_bank_ext.log 2>&1
	@grep -q "extract_c: srr_bank extracted" build/layout/srr_bank_ext.log || (tail -20 build/layout/srr_bank_ext.log; exit 1)
	tclsh layout/reduce_ext.tcl srr_bank "VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6" \
	  build/ext/srr_bank_c.spice layout/srr_bank.rback $@
