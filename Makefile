SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/ishcidac.toml
DECODER := build/rtl/pulse_decoder.vvp

# every configuration but the locked limits and scratch copies
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

.PHONY: main test unit logic decoder rtl signoff pending clean crossings direction-schedule bias-settle offset-sweep power-blocks layout core-picture flow model-mismatch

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

# stock OpenROAD flow on the decoder, slow and fast corners, about 2 minutes on 2 threads
flow:
	bash flow/decoder.sh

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

# SETTLING AFTER POWER-UP
# References, core and integrators held in REFRESH through a supply ramp; the time at which each
# gate reference comes within 0.1 mV of its value at 100 us.
bias-settle: layout
	signoff sim $(CONFIG) bias_settle --corner typical,slow_cold,fast_hot --samples 0 \
		| tee build/bias_settle.log

# OFFSET SWEEP
# The updown bench at typical without mismatch, against an input offset forced on the negative
# side's integrator amplifier (the bench parameter vos, in V). The table gives the signed residual.
OFFSETS := -0.01,-0.005,0,0.005,0.01

offset-sweep: layout
	-signoff sim $(CONFIG) updown --corner typical --samples 0 --at vos=$(OFFSETS) -j 3 \
		--out build/signoff/offset_sweep | tee build/offset_sweep.log
	@sed -n 's/^updown typical vos=\([^:]*\):.*residual_signed_mv=\([^,]*\),.*/\1 \2/p' build/offset_sweep.log \
		| sort -g | awk 'BEGIN {print "offset_mv residual_mv"} {printf "%9.1f %11.4f\n", $$1*1e3, $$2}' \
		| tee build/offset_sweep.txt
	@test $$(wc -l < build/offset_sweep.txt) -eq $$(( $$(echo $(OFFSETS) | tr ',' '\n' | wc -l) + 1 )) \
		|| { echo "offset-sweep: a point gave no residual"; exit 1; }

# POWER BY BLOCK
# Three samples on the decoder's schedule at typical, each block on a supply probe of its own.
power-blocks: layout
	signoff sim $(CONFIG) power_blocks --corner typical --samples 0 | tee build/power_blocks.log

# MODEL UNDER MISMATCH
# The model bench on 16 fixed-seed mismatch samples at typical, about 8 CPU-minutes a sample.
model-mismatch: rtl layout
	@mkdir -p build
	signoff sim $(CONFIG) model --corner typical --samples 16 > build/model_mismatch.log 2>&1; \
		status=$$?; tail -n 5 build/model_mismatch.log; exit $$status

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
