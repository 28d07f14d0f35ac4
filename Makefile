# shrsr9: make targets. Benches and tests are driven by Tcl; the logic's targets come from
# rtl/logic.mk. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
CONFIG ?= signoff/shrsr9.toml
BENCH  ?= osc
CORNER ?= tt
TCLSH  ?= tclsh

.PHONY: all demo sim test tcltest signoff pending cases logic clean crossings mismatch \
  sweep plot-runs plots model-run model-ber model-records

all: logic

include rtl/logic.mk
include layout/layout.mk

# the logic views every receiver bench needs: the d_cosim build and the synthesised netlist
logic: cosim synth

# the main job: the receiver at 500 kb/s at the typical corner, printing the decoded bits and the
# held differences
demo: logic layout extract
	$(TCLSH) benches/demo.tcl $(CONFIG)

# one bench at one corner while designing
sim: logic layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: the short benches of each block at the crossings of the specified ranges, and the
# trim with 0.5 and 1 ohm of tank metal at each tank node (bank bench, three corners)
CROSSINGS := x_tt_cold_hv,x_ss_cold_hv,x_ff_cold_hv,x_ff_hot_lv,x_tt_cold_lv,x_ss_rc_low,x_ff_rc_high
crossings: logic layout extract
	signoff sim signoff/crossings.toml bank det cmp --corner $(CROSSINGS) --samples 0 -j 6 \
	  --out build/crossings
	signoff sim $(CONFIG) bank --corner tt,ss_cold,ff_hot --at rmetal=0.5,1 -j 6 --out build/metal

# outside CI: rx500 at tt with 5 fixed mismatch seeds
mismatch: logic layout extract
	signoff sim signoff/mismatch.toml rx500 --corner tt --samples 5 -j 5 --out build/mismatch

# outside CI: rx500 at tt over the available input power (one signoff sim a point, make -j sets
# how many at once); meas/sweep.tcl tabulates errors and held differences, failures too, into
# build/sweep/table.md (doc/sweep.md records one)
SWEEP_DBM ?= -90 -80 -70 -60 -50 -40 -30 -25 -20
sweep: logic layout extract
	rm -rf build/sweep
	mkdir -p build/sweep
	echo "$$(git describe --always --dirty) $$(date +%F)" > build/sweep/run.txt
	$(MAKE) $(SWEEP_DBM:%=build/sweep/p%.rc)
	$(TCLSH) meas/sweep.tcl build/sweep $(SWEEP_DBM)

# the bench's exit code is a result: a failed point stays in the table. temp and vdd are set, or
# signoff would add the cold rows' -40 C, 1.98 V to each point.
build/sweep/p%.rc:
	mkdir -p build/sweep
	signoff sim $(CONFIG) rx500 --corner tt --at temp=27 --at vdd=1.8 --at pin_dbm=$* -j 1 \
	  --out build/sweep/p$* \
	  > build/sweep/p$*.log 2>&1; echo $$? > $@

# outside CI: the runs behind the curves of make plots that no sweep makes: the bank bench and
# the tau bench (signoff/plots.toml) at tt
plot-runs: logic layout extract
	signoff sim $(CONFIG) bank --corner tt --out build/runs/bank_tt
	echo "$$(git describe --always --dirty) $$(date +%F)" > build/runs/bank_tt/run.txt
	signoff sim signoff/plots.toml tau --corner tt --out build/runs/tau_tt
	echo "$$(git describe --always --dirty) $$(date +%F)" > build/runs/tau_tt/run.txt

# the datasheet's curves (plots/*.gp, gnuplot-nox) into doc/, from the runs of make sweep, make
# plot-runs and the model's BER curve (build/model/ber.dat); PLOTS picks some of them
PLOTS ?= envelope tau bank sweep ber
plots: layout-png
	$(TCLSH) plots/plots.tcl $(PLOTS)

# outside CI: the model bench at tt into build/runs/model_tt, then from its figures the model's
# bit error rate curve (build/model/ber.dat, 10,000 bits a point) and its 50,000-bit records
# at -60 dBm (build/model/record_*.dat); run the last two with -j2
MODEL_PAR ?= build/runs/model_tt/spec/model/tt/model_phys.par
model-run: logic layout extract
	signoff sim $(CONFIG) model --corner tt --out build/runs/model_tt

model-ber: build/model/ber_500.dat build/model/ber_250.dat
	(head -1 build/model/ber_500.dat; grep -hv '^#' $^) > build/model/ber.dat

build/model/ber_%.dat: $(MODEL_PAR) model/srr_model.sv model/srr_model_tb.sv rtl/srr_seq.sv
	$(TCLSH) benches/model_ber.tcl ber $* $(MODEL_PAR) build/model

model-records: build/model/record_500.dat build/model/record_250.dat

build/model/record_%.dat: $(MODEL_PAR) model/srr_model.sv model/srr_model_tb.sv rtl/srr_seq.sv
	$(TCLSH) benches/model_ber.tcl record $* $(MODEL_PAR) build/model

# the synthetic envelopes of tests/cases/ (committed; this remakes them)
cases:
	$(TCLSH) tests/gen_cases.tcl

tcltest:
	$(TCLSH) tests/all.tcl

signoff: logic layout extract
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending (every row not met yet, and every part not built yet):"
	@cat signoff/pending

# tcltests, then the drawn cells' own sign-off, the whole sign-off run, and the pending list
test: logic layout extract
	$(TCLSH) tests/all.tcl
	signoff run signoff/srr_osc.toml
	signoff run signoff/srr_bank.toml
	signoff run signoff/srr_det.toml
	signoff run $(CONFIG)
	@$(MAKE) -s pending

clean:
	rm -rf build
