SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ishcidac.toml
BENCHES := integrator loops startup

# every configuration but the locked limits and scratch copies
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: main test unit signoff pending clean

main:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner typical || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
