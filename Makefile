SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/rhoca.toml

.PHONY: sim check test signoff blocks ramps ind layout layout-png clean

# whole circuit at tt: one wake-up with its steady state, then the wake-up sequence
sim:
	$(SIGNOFF) sim $(MAIN) osc --corner tt
	$(SIGNOFF) sim $(MAIN) wake --corner tt

check: test signoff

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
	$(PYTHON_EXE) layout/rhoca_core.py build/gds/rhoca_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/rhoca_core.gds doc/rhoca_core_layout.png

clean:
	rm -rf build spec
