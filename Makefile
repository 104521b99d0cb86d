# ==============================================================================
# Makefile  jonquil-touch build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical

.PHONY: all rtl layout test signoff check convert crossings clean

all: rtl layout

# ------------------------------------------------------------------ logic
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv benches/cosim/controller_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------ logic bench
.PHONY: logic

logic:
	$(PYTHON) benches/logic.py

# ------------------------------------------------------------------ layout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3

layout: build/gds/integrator1.gds

# The kit's PCell library writes its preprocessed modules under a fixed name
# in the temporary folder and deletes them after loading, so two builds side by
# side (the planted layout faults) each get a temporary folder of their own.
build/gds/integrator1.gds: layout/integrator1.py
	@mkdir -p build/gds
	tmp=$$(mktemp -d) && \
	    KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp klayout -zz -r $< ; \
	    status=$$? ; rm -rf $$tmp ; exit $$status

doc/integrator1_layout.png: build/gds/integrator1.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900 $(KLAYOUT_PATH)/tech/sg13g2.lyp

# ------------------------------------------------------------------ tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

# ------------------------------------------------------------------ one conversion
convert: rtl layout
	signoff sim signoff/channel.toml conversion_10pf --corner $(CORNER)

# ------------------------------------------------------------------ crossings, outside CI
# One log a bench and corner, so that `make -j4 crossings` runs them side by
# side, each in a run folder of its own.
CROSSING_BENCHES := integrator1_loop integrator2_loop startup offset quantizer dac_charge phase_generator shield settling integrator2_step
CROSSING_CORNERS := slow slow_hot fast_hot_low ss_bcs ff_wcs slow_high_supply
CROSSING_LOGS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log))

crossings: rtl layout
	@$(MAKE) --no-print-directory -k $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
	    --out build/crossings/$* > $@.part 2>&1 ; status=$$? ; mv $@.part $@ ; exit $$status

# ------------------------------------------------------------------ offset and supply sensitivity, outside CI
# Four 64-cycle conversions at typical side by side, about 43 CPU-minutes each.
.PHONY: sensitivity

sensitivity: rtl layout
	$(PYTHON) benches/sensitivity.py build/sensitivity

# ------------------------------------------------------------------ controller through ORFS
.PHONY: flow

flow:
	$(PYTHON) flow/flow.py

# ------------------------------------------------------------------ datasheet curves
# matplotlib comes from requirements-doc.txt; CI does not draw the curves.
.PHONY: plots

plots: rtl layout doc/integrator1_layout.png
	$(PYTHON) doc/plots.py build/plots

clean:
	rm -rf build
