# peltick build, tests and sign-off

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/peltick_ctrl.vvp
GDS := build/gds/peltick_bgr.gds

.PHONY: all deps rtl layout layout-plot test pytest logic signoff conversion curve review crossings clean

all: rtl layout

rtl: $(VVP)

# ngspice's d_cosim loads this with its own Icarus runtime, so it is built by the Icarus on PATH
$(VVP): rtl/peltick_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the drawn bandgap core; the GDS is never committed
layout: $(GDS)

$(GDS): layout/peltick_bgr.py layout/draw.py $(wildcard layout/bgr_*.py)
	$(LAYOUT_PYTHON) layout/peltick_bgr.py $@

# the layout picture in the docs, committed
layout-plot: $(GDS)
	$(LAYOUT_PYTHON) layout/plot.py $(GDS) doc/peltick_bgr_layout.png

# the Python packages that the benches' scripts and the tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

logic:
	bash benches/logic.sh

signoff: deps rtl layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: rtl pytest signoff

# one conversion at typical, COUNT printed
conversion: deps rtl
	$(SIGNOFF) sim signoff/peltick.toml conversion --corner tt

# the typical curve from the extracted core; its table is committed
curve: layout
	$(SIGNOFF) extract signoff/peltick_bgr.toml peltick_bgr
	$(PYTHON) benches/curve.py --jobs 3 --bgr build/extracted/peltick_bgr.spice

# review runs kept outside CI (about 10 CPU minutes on 8 cores)
review: rtl
	bash benches/review.sh

# crossings of the specification's ranges, outside CI; results in build/crossings
crossings: rtl layout
	bash benches/crossings.sh

clean:
	rm -rf build
