# peltick build, tests and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/peltick_ctrl.vvp
GDS := build/gds/peltick_bgr.gds
SIM := build/sim/peltick_bgr.spice

.PHONY: all deps rtl layout layout-plot test pytest logic signoff conversion curve review crossings comp-offset bgr-mismatch period-terms startup-samples budget records conversions noise plots flow clean

all: rtl layout

rtl: $(VVP)

# ngspice's d_cosim loads this with its own Icarus runtime, so it is built by the Icarus on PATH
$(VVP): rtl/peltick_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the drawn bandgap core, and its extraction less the shorted dummies for the benches;
# neither is committed
layout: $(GDS) $(SIM)

$(GDS): layout/peltick_bgr.py layout/draw.py $(wildcard layout/bgr_*.py)
	$(LAYOUT_PYTHON) layout/peltick_bgr.py $@

$(SIM): $(GDS) ip/peltick_bgr.spice ip/peltick_core.spice ip/peltick_ota.spice ip/peltick_mirror.spice layout/drop_dummies.py
	$(SIGNOFF) extract signoff/peltick_bgr.toml peltick_bgr
	mkdir -p $(dir $@)
	$(PYTHON) layout/drop_dummies.py build/extracted/peltick_bgr.spice $@

# the layout picture in the docs, committed
layout-plot: $(GDS)
	$(LAYOUT_PYTHON) layout/plot.py $(GDS) doc/peltick_bgr_layout.png $(GDS:.gds=.parts)

# the Python packages that the benches' scripts and the tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic.sh

# Every configuration runs at once, each into its own log, which is printed whole when it ends.
signoff: deps rtl layout
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: rtl pytest signoff

# one conversion at typical, COUNT printed
conversion: deps rtl layout
	$(SIGNOFF) sim signoff/peltick.toml conversion --corner tt

# the typical curve from the extracted core; its table is committed
curve: layout
	$(PYTHON) benches/curve.py --jobs 3 --bgr $(SIM)

# review runs kept outside CI (about 10 CPU minutes on 8 cores)
review: rtl
	bash benches/review.sh

# crossings of the specification's ranges, outside CI; results in build/crossings
crossings: rtl layout
	bash benches/crossings.sh

# start-up of 30 mismatch samples at fs_cold and at the cold fast crossing, outside CI; results in build/startup_samples
STARTUP_DRAW ?= 16
startup-samples: rtl layout
	$(SIGNOFF) sim signoff/peltick.toml startup --corner fs_cold --samples 30 --seed $(STARTUP_DRAW) -j 8 --out build/startup_samples/fs_cold > /dev/null
	$(SIGNOFF) sim review/crossings.toml startup --corner ff_cold_1v9_rchigh --samples 30 --seed $(STARTUP_DRAW) -j 8 --out build/startup_samples/ff_cold > /dev/null
	$(PYTHON) review/startup_samples.py build/startup_samples/fs_cold build/startup_samples/ff_cold

# One reading's error budget summed at each temperature, over a sign-off run and ten samples at the
# worst crossing, outside CI. The constants are the worst settling of a conversion (make conversions,
# scaled to the 52% CHOP split of the sign-off's samples of efda2e9), the worst noise sigma (make noise), and the
# tester's trim, CLK and insertion terms, from the datasheet's error budget.
SETTLING_COUNTS ?= 0.31
NOISE_COUNTS ?= 0.060
FIXED_C ?= 0.58
budget: rtl layout
	$(SIGNOFF) sim review/crossings.toml tempco --corner ff_1v9_rchigh --samples 10 -j 8 --out build/budget_crossing > /dev/null
	$(PYTHON) review/budget.py $(SIGNOFF_RUN) build/budget_crossing --settling-counts $(SETTLING_COUNTS) \
		--noise-counts $(NOISE_COUNTS) --fixed-c $(FIXED_C)

# mismatch beyond the chopper, outside CI: the comparator's DC offset in 100 samples, and the bandgap's
# part of the error after trim (schematic core) in 100 samples
comp-offset: rtl
	$(SIGNOFF) sim review/crossings.toml comp_offset --corner tt_nominal --samples 100 --seed 21 -j 8 --out build/comp_offset

bgr-mismatch: rtl
	$(SIGNOFF) sim review/crossings.toml bgr_mismatch --corner tt_nominal --schematic --samples 0 --out build/bgr_mismatch_nominal
	$(SIGNOFF) sim review/crossings.toml bgr_mismatch --corner tt_nominal --schematic --samples 100 --seed 41 -j 8 --out build/bgr_mismatch
	$(PYTHON) review/bgr_mismatch.py build/bgr_mismatch/spec/bgr_mismatch build/bgr_mismatch_nominal/spec/bgr_mismatch

# the oscillator period split into its terms, typical against crossed passives, outside CI
period-terms: rtl layout
	$(SIGNOFF) sim review/crossings.toml period_terms -j 3 --corner tt_nominal,tt_rclow,tt_rchigh --out build/period_terms
	for corner in tt_nominal tt_rclow tt_rchigh; do \
		echo "== $$corner"; \
		$(PYTHON) review/period_terms.py build/period_terms/spec/period_terms/$$corner 1.8 || exit 1; \
	done

# the logic through the stock OpenROAD flow, with its results in build/flow
flow:
	bash flow/peltick_ctrl.sh build/flow

# the model's reading error in 1 C steps at each corner, and the tester's trim, outside CI
records: rtl layout
	$(SIGNOFF) sim review/records.toml linearity --corner tt,slow,fast,fs_cold -j 4 --out build/records

# datasheet plots, committed; LABEL names the runs that the two folders come from
SIGNOFF_RUN ?= build/signoff/peltick
RECORDS ?= build/records
LABEL ?= local run
plots: deps
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --records $(RECORDS) --label "$(LABEL)"

clean:
	rm -rf build

# one conversion against the settled frequency of each CHOP state, nominal and four mismatch samples, outside CI
conversions: rtl layout
	$(SIGNOFF) sim review/conversions.toml conversion_settled --corner tt,slow -j 3 --out build/conversions_nominal
	$(SIGNOFF) sim review/conversions.toml conversion_settled --corner tt,slow --samples 4 --seed 5 -j 3 --out build/conversions
	$(PYTHON) review/conversion_table.py build/conversions_nominal build/conversions

# reading noise estimated from .noise of the bandgap and comparator, outside CI
noise: layout
	$(SIGNOFF) sim review/conversions.toml noise --corner tt,tt_cold,slow,fast -j 3 --out build/noise
