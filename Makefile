SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/rhoca.toml
RECORDS := records/records.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CROSSINGS := ss_hot ss_cold_high_supply ff_hot_low_supply ff_cold_low_supply ff_cold_high_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := handover tank varactor buf core restart osc

.PHONY: sim check test model-test signoff blocks ramps ind layout extract layout-png crossings long push-terms \
	model-params model-records ripple pushing plots clean

# whole circuit at tt: one wake-up with its steady state, then the wake-up sequence
sim: extract
	$(SIGNOFF) sim $(MAIN) osc --corner tt --samples 0
	$(SIGNOFF) sim $(MAIN) wake --corner tt --samples 0

check: test model-test extract signoff

test:
	$(PYTHON) -m pytest -q tests

# self-checking testbench of the model, with the committed tt parameters
model-test:
	@mkdir -p build/model
	iverilog -g2012 -I model/corners/tt -o build/model/rhoca_tb.vvp model/rhoca.sv model/rhoca_tb.sv
	vvp -n build/model/rhoca_tb.vvp

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# block benches at every corner
blocks:
	$(SIGNOFF) sim $(MAIN) varactor
	$(SIGNOFF) sim $(MAIN) tank
	$(SIGNOFF) sim $(MAIN) buf

# supply ramps with pd high and with pd low, outside CI
ramps:
	$(SIGNOFF) sim $(MAIN) ramp_pd_high --corner tt
	$(SIGNOFF) sim $(MAIN) ramp_pd_low --corner tt
	$(SIGNOFF) sim $(MAIN) ramp_pd_high --corner ss
	$(SIGNOFF) sim $(MAIN) ramp_pd_low --corner ss

ind:
	cd benches && ngspice -b ind.sp

layout:
	$(LAYOUT_PYTHON) layout/rhoca_core.py build/gds/rhoca_core.gds

# Magic's extraction with its fingers regrouped, for the whole-circuit benches
extract: layout
	$(SIGNOFF) extract signoff/rhoca_core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/rhoca_core.spice build/extracted/rhoca_core_units.spice

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot_layout.py build/gds/rhoca_core.gds doc/rhoca_core_layout.png

# records outside CI, one log for each bench at each crossing (make -j6 crossings)
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/records/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	@grep -h -E '^[a-z_]+ [a-z_]+: ' $(CROSSING_LOGS)

build/records/%.log: | extract
	@mkdir -p build/records
	$(SIGNOFF) sim $(RECORDS) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--samples 0 --out build/records/$* > $@ 2>&1

long: extract
	$(SIGNOFF) sim $(RECORDS) long --corner ss --samples 4 --out build/records/long.ss

push-terms: extract
	$(SIGNOFF) sim $(RECORDS) push_terms --corner tt --samples 0 --out build/records/push_terms.tt
	$(SIGNOFF) sim $(RECORDS) push_terms --corner ff --samples 0 --out build/records/push_terms.ff
	$(SIGNOFF) sim $(RECORDS) push_terms --corner ss --samples 0 --out build/records/push_terms.ss

clean:
	rm -rf build spec

# model parameters from the model bench's block runs at each corner and at both temperature
# ends of each process corner; the copies in model/corners are committed
MODEL_SETS := tt ss ff tt_cold tt_hot ss_hot ff_cold

model-params: extract
	@set -e; for entry in tt: ss: ff: tt_cold:-40 tt_hot:85 ss_hot:85 ff_cold:-40; do \
		set_name=$${entry%%:*}; temp=$${entry#*:}; corner=$${set_name%%_*}; \
		at=""; folder=$$corner; \
		if [ -n "$$temp" ]; then at="--at temp=$$temp"; folder=$${corner}_temp_$$temp.0; fi; \
		$(SIGNOFF) sim $(MAIN) model --corner $$corner --samples 0 $$at --out build/model/params.$$set_name; \
		mkdir -p model/corners/$$set_name; \
		cp build/model/params.$$set_name/spec/model/$$folder/rhoca_params.svh model/corners/$$set_name/; \
	done

# records on the model: tuning curve in 20 mV steps with kvco, and wake-up over pd pulse widths
model-records: $(foreach set,$(MODEL_SETS),build/records/tuning/$(set).csv build/model/pdwidth.$(set).log)

build/model/run.%.vvp: model/rhoca.sv model/rhoca_run_tb.sv model/corners/%/rhoca_params.svh
	@mkdir -p build/model
	iverilog -g2012 -I model/corners/$* -o $@ model/rhoca.sv model/rhoca_run_tb.sv

build/records/tuning/%.csv: build/model/run.%.vvp
	@mkdir -p build/records/tuning
	vvp -n $< +mode=tune > build/model/tune.$*.log
	awk '/^vtune_v f_ghz amp_v$$/ {print "vtune_v,f_ghz,amp_v"; rows = 1; next} \
		rows && $$1 ~ /^[0-9.]+$$/ {print $$1 "," $$2 "," $$3}' build/model/tune.$*.log > $@.part
	mv $@.part $@

build/model/pdwidth.%.log: build/model/run.%.vvp
	vvp -n $< +mode=pdwidth > $@.part && mv $@.part $@

# supply ripple at tt and static pushing curves on the transistors, outside CI
RIPPLES := 1e6,3e6,10e6,30e6,100e6,200e6
PUSH_SUPPLIES := 1.62,1.71,1.8,1.89,1.98

ripple: extract
	$(SIGNOFF) sim $(RECORDS) ripple --corner tt --samples 0 --at fr=$(RIPPLES) -j 2 --out build/records/ripple

pushing: extract
	$(SIGNOFF) sim $(RECORDS) osc --corner tt,ss,ff --samples 0 --at vdd=$(PUSH_SUPPLIES) -j 2 --out build/records/pushing

build/records/wake.tt/spec/wake/tt/wake.dat: | extract
	$(SIGNOFF) sim $(RECORDS) wake --corner tt --samples 0 --out build/records/wake.tt

# the datasheet's curves, after make model-records, ripple and pushing
plots: build/records/wake.tt/spec/wake/tt/wake.dat
	$(PYTHON) doc/plots/tuning.py build/records/tuning --png doc/tuning.png
	$(PYTHON) doc/plots/wake.py build/records/wake.tt --png doc/wake.png
	$(PYTHON) doc/plots/pushing.py build/records/pushing --png doc/pushing.png
	$(PYTHON) doc/plots/ripple.py build/records/ripple --pushing build/records/pushing --png doc/ripple.png
