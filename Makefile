SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/foslogfilter.toml
MAIN_BENCHES := function supply thd noise step taps trimmed stopband startup
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: main test unit signoff sweeps clean gds extracted png nodeset plots

main: extracted
	@for bench in $(MAIN_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@status=0; for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit extracted signoff

# the layout is rebuilt every time, because a fault's patch must reach it whatever the timestamps
gds:
	$(PYTHON_EXE) layout/integrator_core.py build/gds/integrator_core.gds

# the drawn core as every whole-filter run simulates it: Magic's netlist with the schematic's selft=0 on its units
extracted: gds
	signoff extract layout/extract.toml integrator_core
	$(PYTHON) scripts/extracted_core.py build/extracted/integrator_core.spice build/extracted/integrator_core_selft0.spice

png: gds
	$(PYTHON_EXE) layout/integrator_core_png.py build/gds/integrator_core.gds doc/integrator_core.png

# starting points of the whole filter's operating point, rewritten after a change to the circuit
nodeset: extracted
	$(PYTHON) scripts/nodeset.py

# the datasheet's curves, from fresh signoff sim runs in build/plots, two ngspice processes at a time
plots: extracted
	$(PYTHON) scripts/datasheet_plots.py

sweeps: extracted
	@for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

clean:
	rm -rf build spec

BLOCK_BENCHES := integrator int1_noise int5_thd input_stage pickoff output_mirror bias trim_dac

.PHONY: blocks
blocks: extracted
	@for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner tt || exit 1; done

MODEL_TESTBENCHES := response f3db trim

.PHONY: model
model: $(MODEL_TESTBENCHES:%=build/model/%.vvp)

build/model/%.vvp: model/foslogfilter.sv model/tb_%.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/foslogfilter.sv model/tb_$*.sv

# PARAMS names a parameter file written by the model bench
.PHONY: model-fit
model-fit: model
	@test -n "$(PARAMS)" || { echo "model-fit: give PARAMS=path, a parameter file written by the model bench"; exit 1; }
	$(PYTHON) scripts/model_fit.py $(PARAMS) --record build/model/fit.txt
