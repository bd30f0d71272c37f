CONFIG := signoff/wanstep.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: loop bench vco-sweep unit signoff test clean

# MAIN JOB
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ONE BENCH AT ONE CORNER
bench:
	@test -n "$(BENCH)" || { echo "usage: make bench BENCH=name [CORNER=tt]"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# FULL OSCILLATOR SWEEP
# every bank code at 11 vtunes, written to doc/vco_sweep.md and doc/vco_tuning.png
JOBS ?= 3
vco-sweep:
	VCO_SWEEP=1 VCO_JOBS=$(JOBS) signoff sim $(CONFIG) vco --corner $(CORNER)

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
