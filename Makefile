# hoatileclock make targets. CORNER selects typ, slow or fast for one-bench runs.

CONFIG ?= signoff/hoatileclock.toml
CORNER ?= typ
SIM = signoff sim $(CONFIG)

.PHONY: test unit signoff pending lock loop-behav loop-ten model logic reset noise phase-noise-plot vco pump divider bias pfd tspc cml2cmos clkout filter benches

test: unit signoff pending

unit:
	python3 -m pytest -q tests model

signoff:
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; signoff run $$config -j $$(nproc); done

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

# CLOSED LOOP
lock:
	$(SIM) loop --corner typ

loop-behav:
	$(SIM) loop_behav --corner $(CORNER)

loop-ten:
	$(SIM) loop_ten --corner $(CORNER)

# MODEL AND LOGIC
model:
	$(SIM) model --corner $(CORNER)

logic reset:
	$(SIM) $@

# NOISE
noise:
	$(SIM) noise --corner $(CORNER)

phase-noise-plot:
	python3 bench/noise/plot_phase_noise.py

# BLOCK BENCHES
vco pump divider bias pfd tspc cml2cmos clkout filter:
	$(SIM) $@ --corner $(CORNER)

benches: vco pump divider bias pfd tspc cml2cmos clkout filter
