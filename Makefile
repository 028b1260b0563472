PYTHON ?= python3
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model layout plots test test-rtl test-measure convert bench flow signoff check clean

all: rtl model layout

# encoder image for d_cosim (simulation="ivlng"), which the cosimulation smoke deck loads into ngspice
build/rtl/gruvane_encoder_cosim.vvp: rtl/gruvane_encoder_cosim.sv rtl/gruvane_encoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gruvane_encoder_cosim -o $@ $^

# encoder replay of the thermometer words that convert reads at each clk_enc edge
build/rtl/encoder_replay.vvp: benches/encoder_replay.sv rtl/gruvane_encoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s encoder_replay -o $@ $^

rtl: build/rtl/gruvane_encoder_cosim.vvp build/rtl/encoder_replay.vvp

# real-number model under its driver, for runs by hand; the model bench compiles its own image in its
# run folder
build/model/gruvane_model_tb.vvp: model/gruvane_model_tb.sv model/gruvane_adc_model.sv rtl/gruvane_encoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gruvane_model_tb -o $@ $^

# logic bench around the model, run with +params and +bubble_params by tests/rtl/run.sh
build/model/logic_tb.vvp: benches/logic_tb.sv model/gruvane_adc_model.sv rtl/gruvane_encoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s logic_tb -o $@ $^

model: build/model/gruvane_model_tb.vvp build/model/logic_tb.vvp

# the drawn preamplifier array, built and never committed
build/gds/gruvane_array.gds: layout/gruvane_array.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) $< $@

layout: build/gds/gruvane_array.gds

# the datasheet's plots, from the run folders of the last signoff run, and the picture of the drawn
# array; matplotlib is needed here only
plots: build/gds/gruvane_array.gds
	$(PYTHON) doc/plots.py build/signoff/gruvane doc
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot_array.py $< doc/gruvane_array.png

test: test-rtl test-measure

test-rtl: rtl model
	tests/rtl/run.sh

test-measure:
	$(PYTHON) -m pytest -q tests

# whole converter at one corner, printing its codes, SFDR and power
convert: rtl layout
	signoff sim signoff/gruvane.toml convert --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=linearity CORNER=slow_cold
bench: rtl layout
	signoff sim signoff/gruvane.toml $(BENCH) --corner $(CORNER)

# encoder through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	flow/run.sh build/flow

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: rtl model layout test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
