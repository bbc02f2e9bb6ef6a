# vielle-rail build and test

PYTHON ?= python3
BUILD := build

.PHONY: all netlists check-netlists test signoff bench clean

all: check-netlists

# Regenerate the generated netlists in place
netlists:
	$(PYTHON) circuits/ldo_divider.py circuits/ldo_divider.spice

# Fail where a committed netlist differs from its generator's output
check-netlists:
	mkdir -p $(BUILD)/netlists
	$(PYTHON) circuits/ldo_divider.py $(BUILD)/netlists/ldo_divider.spice
	diff -u circuits/ldo_divider.spice $(BUILD)/netlists/ldo_divider.spice
	@echo "netlists: ldo_divider.spice matches its generator"

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run signoff/ldo.toml

# One bench at one corner, e.g. make bench BENCH=loadstep CORNER=tt
BENCH ?= function
CORNER ?= tt
bench:
	signoff sim signoff/ldo.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD) spec

# Shortest bench of each block at the crossings, outside CI
# Every run goes ahead when one fails, and the target fails at the end. The offset bench runs
# one corner a call, because signoff refuses corners of different VIN for a deck that has no VIN.
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ff_cold_low,sf,fs,ss_passives_bcs,ff_passives_wcs
CROSSING_SIM := signoff sim crossings/crossings.toml
comma := ,
.PHONY: crossings
crossings:
	@status=0; \
	$(CROSSING_SIM) loopgain loopgain_idle loopgain_open --corner $(CROSSINGS) --at iload=0,10u,200u,2m -j 3 --out $(BUILD)/crossings/loopgain || status=1; \
	$(CROSSING_SIM) function --corner $(CROSSINGS) --at tramp=10u -j 3 --out $(BUILD)/crossings/function || status=1; \
	$(CROSSING_SIM) loadstep psr --corner $(CROSSINGS) -j 3 --out $(BUILD)/crossings/loadstep_psr || status=1; \
	for corner in $(subst $(comma), ,$(CROSSINGS)); do \
	  $(CROSSING_SIM) offset --corner $$corner --samples 0 -j 1 --out $(BUILD)/crossings/offset/$$corner || status=1; \
	done; \
	echo "crossings: runs in $(BUILD)/crossings, status $$status"; \
	exit $$status
