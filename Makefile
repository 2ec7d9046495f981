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
		$(SIGNOFF) sim $(MAIN) model_params --corner $$corner --samples 0 $$at --out build/model/params.$$set_name; \
		mkdir -p model/corners/$$set_name; \
		cp build/model/params.$$set_name/spec/model_params/$$folder/rhoca_params.svh model/corners/$$set_name/; \
	done

# records on the model: tuning curves in 20 mV steps with kvco, in the nominal band (<set>.csv) and in
# every band (<set>_band<code>.csv), and wake-up over pd pulse widths
BANDS := 0 1 2 3 4 5 6 7

model-records: $(foreach set,$(MODEL_SETS),build/records/tuning/$(set).csv \
	$(foreach code,$(BANDS),build/records/tuning/$(set)_band$(code).csv) build/model/pdwidth.$(set).log)

build/model/run.%.vvp: model/rhoca.sv model/rhoca_run_tb.sv model/corners/%/rhoca_params.svh
	@mkdir -p build/model
	iverilog -g2012 -I model/corners/$* -o $@ model/rhoca.sv model/rhoca_run_tb.sv

TUNE_CSV = awk '/^vtune_v f_ghz amp_v$$/ {print "vtune_v,f_ghz,amp_v"; rows = 1; next} \
	rows && $$1 ~ /^[0-9.]+$$/ {print $$1 "," $$2 "," $$3}'

build/records/tuning/%.csv: build/model/run.%.vvp
	@mkdir -p build/records/tuning
	vvp -n $< +mode=tune > build/model/tune.$*.log
	$(TUNE_CSV) build/model/tune.$*.log > $@.part
	mv $@.part $@

# one rule for each code, because a pattern rule has a single stem
define band_curve
build/records/tuning/%_band$(1).csv: build/model/run.%.vvp
	@mkdir -p build/records/tuning
	vvp -n $$< +mode=tune +band=$(1) > build/model/tune.$$*.band$(1).log
	$$(TUNE_CSV) build/model/tune.$$*.band$(1).log > $$@.part
	mv $$@.part $$@
endef
$(foreach code,$(BANDS),$(eval $(call band_curve,$(code))))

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

# records outside CI: the tune bench with the tank inductor 5 % low, 5 % high and with 50 pH leads,
# and with the product's inductor for comparison, each at tt, ss and ff side by side on 3 cores,
# so the target runs without -j
INDUCTOR_VARIANTS := nominal low high leads

# CORE_VIEW=--schematic runs the core from its schematic, while the layout and the schematic differ
CORE_VIEW ?=

.PHONY: inductor-crossings band-curves band-plot

inductor-crossings: $(foreach variant,$(INDUCTOR_VARIANTS),build/records/inductor/$(variant).log)
	@for variant in $(INDUCTOR_VARIANTS); do \
		for corner in tt ss ff; do \
			run=build/records/inductor/$$variant/spec/tune/$$corner; \
			printf '%-8s %-3s' $$variant $$corner; \
			if grep -q '^band = ' $$run/post.log 2>/dev/null; then \
				awk '/^(band|band_covers|f_low_ghz|f_high_ghz) = / {printf "  %s %s", $$1, $$3}' $$run/post.log; \
				echo; \
			else \
				if choice=$$($(PYTHON) records/band_curves.py --choose $$run/tune.dat 2>&1); then \
					echo "$$choice" | awk '{printf "  %s %s", $$1, $$3} END {print "  (read from the waveform)"}'; \
				else \
					echo "  $$choice"; \
				fi; \
				grep "^tune $$corner: " build/records/inductor/$$variant.log | cut -c 1-200 | sed 's/^/             /'; \
			fi; \
		done; \
	done

# a run that refuses its figures still leaves its log, and the table above shows why
build/records/inductor/%.log: | build/extracted/rhoca_core_units.spice
	@mkdir -p build/records/inductor
	-$(SIGNOFF) sim records/inductor.toml tune --corner tt,ss,ff --samples 0 -j 3 $(CORE_VIEW) \
		-D inductor=$(if $(filter nominal,$*),spice/rhoca_ind.spice,records/rhoca_ind_$*.spice) \
		--out build/records/inductor/$* > $@.part 2>&1
	mv $@.part $@

# tuning curve of every band at tt, ss and ff on the transistors (make -j3 band-curves), and its plot;
# the deck prints no figure, so signoff sim ends in an error that the curve script judges instead
build/records/bands/%.csv: | build/extracted/rhoca_core_units.spice
	@mkdir -p build/records/bands
	-$(SIGNOFF) sim $(RECORDS) tune_bands --corner $* --samples 0 $(CORE_VIEW) --out build/records/bands/run.$* \
		> build/records/bands/run.$*.log 2>&1
	$(PYTHON) records/band_curves.py build/records/bands/run.$*/spec/tune_bands/$*/tune_bands.dat --csv $@.part
	mv $@.part $@

band-curves: build/records/bands/tt.csv build/records/bands/ss.csv build/records/bands/ff.csv

band-plot: band-curves
	$(PYTHON) doc/plots/bands.py build/records/bands --png doc/bands.png
