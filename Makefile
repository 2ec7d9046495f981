SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/rhoca.toml
RECORDS := records/records.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CROSSINGS := ss_hot ss_cold_high_supply ff_hot_low_supply ff_cold_low_supply ff_cold_high_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := handover tank varactor buf core restart osc

.PHONY: sim check test signoff blocks ramps ind layout extract layout-png crossings long push-terms clean

# whole circuit at tt: one wake-up with its steady state, then the wake-up sequence
sim: extract
	$(SIGNOFF) sim $(MAIN) osc --corner tt --samples 0
	$(SIGNOFF) sim $(MAIN) wake --corner tt --samples 0

check: test extract signoff

test:
	$(PYTHON) -m pytest -q tests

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
