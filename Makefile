# hoatileclock make targets. CORNER selects typ, slow or fast for one-bench runs.

CONFIG ?= signoff/hoatileclock.toml
CORNER ?= typ
SIM = signoff sim $(CONFIG)

.PHONY: test unit signoff pending lock loop-behav vco pump divider bias pfd tspc cml2cmos clkout filter benches

test: unit signoff pending

unit:
	python3 -m pytest -q tests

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

# BLOCK BENCHES
vco pump divider bias pfd tspc cml2cmos clkout filter:
	$(SIM) $@ --corner $(CORNER)

benches: vco pump divider bias pfd tspc cml2cmos clkout filter
