# shrsr9: make targets. Benches and tests are driven by Tcl; the logic's targets come from
# rtl/logic.mk. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
CONFIG ?= signoff/shrsr9.toml
BENCH  ?= osc
CORNER ?= tt
TCLSH  ?= tclsh

.PHONY: all demo sim test tcltest signoff pending cases logic clean

all: logic

include rtl/logic.mk
include layout/layout.mk

# the logic views every receiver bench needs: the d_cosim build and the synthesised netlist
logic: cosim synth

# the main job: the receiver at 500 kb/s at the typical corner, printing the decoded bits and the
# held differences
demo: logic
	$(TCLSH) benches/demo.tcl $(CONFIG)

# one bench at one corner while designing
sim: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the synthetic envelopes of tests/cases/ (committed; this remakes them)
cases:
	$(TCLSH) tests/gen_cases.tcl

tcltest:
	$(TCLSH) tests/all.tcl

signoff: logic
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (every row not met yet, and every part not built yet):"
	@cat signoff/pending

# tcltests, then the whole sign-off run, then the pending list
test: logic
	$(TCLSH) tests/all.tcl
	signoff run $(CONFIG)
	@$(MAKE) -s pending

clean:
	rm -rf build
