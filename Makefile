# vielle-rail build and test

PYTHON ?= python3
BUILD := build

.PHONY: all netlists check-netlists test signoff bench sensitivity transients clean

# Build every view: netlists, each block's GDS, the macro's GDS and LEF, and the trim logic's GDS
all: check-netlists layout macro flow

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

# Loop sensitivity table at tt, outside CI
sensitivity:
	$(PYTHON) tools/sensitivity.py

# Load release, release to no load with 1 us and 100 ns edges, and line transients, outside CI
transients:
	signoff sim studies/studies.toml loadstep --corner tt,slow,fast -j 2 --out $(BUILD)/studies/loadstep
	signoff sim studies/studies.toml loadstep --corner slow --at temp=85 -j 2 --out $(BUILD)/studies/loadstep_hot
	signoff sim studies/studies.toml linestep --corner tt,slow,fast --at iload=10u,2m -j 2 --out $(BUILD)/studies/linestep
	signoff sim studies/studies.toml release --corner tt,slow,fast --at tedge=1u,100n --at ilow=10u,0 -j 2 --out $(BUILD)/studies/release
	signoff sim studies/studies.toml release --corner slow --at temp=85 --at tedge=1u,100n --at ilow=10u,0 -j 2 --out $(BUILD)/studies/release_hot

clean:
	rm -rf $(BUILD) spec

# Drawn core: layout, own rule checks and its picture
KLAYOUT ?= klayout
# Give each KLayout run its own temporary folder
# The kit's PCell library writes a preprocessed module under a fixed name in the temporary folder
# and deletes it, so two runs at once, as in parallel fault builds, break each other.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$(mktemp -d)

.PHONY: layout rules macro layout-plot

# Draw every block that has a layout script
BLOCKS := $(sort $(basename $(notdir $(wildcard layout/ldo_*.py))))

layout:
	mkdir -p $(BUILD)/layout
	for block in $(BLOCKS); do \
		echo "layout: drawing $$block"; \
		$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/$$block.py -rd output=$(BUILD)/layout/$$block.gds || exit 1; \
	done

rules:
	for block in $(BLOCKS); do \
		$(PYTHON) layout/rules.py $(BUILD)/layout/$$block.gds --cell $$block || exit 1; \
	done

# Place the drawn blocks into the macro, with its LEF abstract beside it
macro:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/ldo.py -rd output=$(BUILD)/layout/ldo.gds -rd leaves=$(BUILD)/layout

layout-plot:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py -rd gds=$(BUILD)/layout/ldo_core.gds -rd png=doc/ldo_core_layout.png
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py -rd gds=$(BUILD)/layout/ldo.gds -rd png=doc/ldo_layout.png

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

# Datasheet plots from the extracted core, outside CI
.PHONY: plots
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py

# Trim logic through the kit's flow to its final GDS, checked in the kit's DRC deck
.PHONY: flow
flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

# Model bench at tt: block runs, transistor load step and the model's
.PHONY: model
model:
	signoff sim signoff/ldo.toml model --corner tt -j 1 --out $(BUILD)/scratch/model
