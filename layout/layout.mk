# Layout targets (included by the top Makefile): Magic Tcl scripts from the kit's device
# generators; output under build/layout/ only.
PDK_ROOT   ?= /opt/pdk
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extract

layout: build/layout/srr_bank.gds build/layout/srr_osc.gds build/layout/srr_dets.gds

# srr_dets (both detectors and their bias) is drawn by layout/srr_det.tcl
build/layout/srr_dets.gds: layout/srr_det.tcl
	mkdir -p build/layout
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) layout/srr_det.tcl > build/layout/srr_dets.log 2>&1
	@grep -q "srr_dets: layout written" build/layout/srr_dets.log || (tail -20 build/layout/srr_dets.log; exit 1)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1
	@grep -q "$*: layout written" build/layout/$*.log || (tail -20 build/layout/$*.log; exit 1)

# the cells' pictures in doc/ (committed)
layout-png: build/layout/srr_bank.gds build/layout/srr_osc.gds build/layout/srr_dets.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_bank.gds doc/srr_bank.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_osc.gds doc/srr_osc.png
	$(PYTHON_EXE) layout/layout_png.py build/layout/srr_dets.gds doc/srr_det.png

# the drawn cells' netlists for the receiver's benches: Magic's flat C-only extraction, fingers
# merged and the calculated tank resistance back-annotated (layout/reduce_ext.tcl)
extract: build/extracted/srr_bank_sim.spice

build/extracted/srr_bank_sim.spice: build/layout/srr_bank.gds layout/extract_c.tcl layout/reduce_ext.tcl layout/srr_bank.rback
	mkdir -p build/extracted
	CELL=srr_bank magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_c.tcl > build/layout/srr_bank_ext.log 2>&1
	@grep -q "extract_c: srr_bank extracted" build/layout/srr_bank_ext.log || (tail -20 build/layout/srr_bank_ext.log; exit 1)
	tclsh layout/reduce_ext.tcl srr_bank "VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6" \
	  build/ext/srr_bank_c.spice layout/srr_bank.rback $@
