# lufbalun
CORNER ?= tt
CONFIG := signoff/lna.toml
MAIN_BENCHES := ac noise psrr power function startup wideband headroom
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test test-scripts signoff pending clean

all: sim

# run the main benches at one corner and print their figures
sim:
	@for bench in $(MAIN_BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done
	@echo "== table"; cat build/signoff/lna.sim.*/spec/table.md 2>/dev/null || true

test: test-scripts signoff pending

test-scripts:
	tclsh tests/test_measure.tcl

# every configuration, whole; SIGNOFF FAIL exits non-zero
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
