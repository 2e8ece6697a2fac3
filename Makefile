SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ishcidac.toml
DECODER := build/rtl/pulse_decoder.vvp

# every configuration but the locked limits and scratch copies
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: main test unit logic decoder rtl signoff pending clean crossings direction-schedule layout core-picture

# WHOLE CIRCUIT AT TYPICAL
main: rtl
	signoff sim $(CONFIG) staircase --corner typical

# DECODER
rtl: $(DECODER)

$(DECODER): rtl/pulse_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

logic:
	bash tests/logic/run.sh

# wrapper timing, judged by no row
decoder: rtl
	signoff sim $(CONFIG) decoder --corner typical,slow_cold,fast_hot

# DRAWN CORE
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/core.spice
	$(PYTHON) layout/core.py $@

# refreshes the committed picture of the layout
core-picture: build/layout/core.gds
	$(PYTHON) layout/snapshot.py $< doc/core_layout.png --width 1600 --height 1000

# CROSSINGS
# Each block's shortest bench once at the crossings of the supply, temperature and passive
# ranges, outside CI. Logs go to build/crossings and the figures into doc/crossings.rst.
CROSS_CONFIG := signoff/crossings/ishcidac.toml
CROSS_CORNERS := slow_hot fast_hot_low slow_fast_passives fast_slow_passives
CROSS_BENCHES := integrator loops startup trim refresh updown direction
CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(bench).$(corner).log)) \
	build/crossings/staircase.slow_hot.log build/crossings/staircase.fast_hot_low.log

crossings: rtl layout $(CROSS_RUNS)
	@grep -H " = " $(CROSS_RUNS) | grep -v "^.*: *\*" > build/crossings/figures.txt || true
	@cat build/crossings/figures.txt

build/crossings/%.log:
	@mkdir -p $(dir $@)
	-signoff sim $(CROSS_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 \
		--out build/signoff/crossings.$* > $@ 2>&1

# DIRECTION CHANGES ON THE DECODER'S SCHEDULE
# Codes 1 and 2 alternate for 32 samples through the whole circuit; a record for the model.
direction-schedule: rtl
	signoff sim $(CONFIG) direction_schedule --corner typical,slow_cold,fast_hot --samples 0 \
		| tee build/direction_schedule.log

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

test: unit logic
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
