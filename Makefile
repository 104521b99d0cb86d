# ==============================================================================
# Makefile  jonquil-touch build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typical

.PHONY: all rtl test signoff check convert clean

all: rtl

# ------------------------------------------------------------------ logic
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv benches/cosim/controller_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ------------------------------------------------------------------ tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

# ------------------------------------------------------------------ one conversion
convert: rtl
	signoff sim signoff/channel.toml conversion_10pf --corner $(CORNER)

clean:
	rm -rf build
