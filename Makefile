PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test test-rtl test-measure convert bench signoff check clean

all: rtl

# encoder image for d_cosim (simulation="ivlng"), loaded by libvvp inside ngspice
build/rtl/gruvane_encoder_cosim.vvp: rtl/gruvane_encoder_cosim.sv rtl/gruvane_encoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gruvane_encoder_cosim -o $@ $^

rtl: build/rtl/gruvane_encoder_cosim.vvp

test: test-rtl test-measure

test-rtl: rtl
	tests/rtl/run.sh

test-measure:
	$(PYTHON) -m pytest -q tests

# whole converter at one corner, printing its codes, SFDR and power
convert: rtl
	signoff sim signoff/gruvane.toml convert --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=linearity CORNER=slow_cold
bench: rtl
	signoff sim signoff/gruvane.toml $(BENCH) --corner $(CORNER)

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: rtl test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
