IVERILOG ?= iverilog -g2012
VVP      ?= vvp -n
PYTHON   ?= python3
SIGNOFF  ?= signoff
LAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: python-deps all rtl stimulus layout test test-rtl test-python signoff convert offset offset-mismatch overrange en-break crossings wake-sweep layout-png clean

all: rtl stimulus layout

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

stimulus: build/benches/vin_fast.inc

# the drawn core and its two blocks, needs KLayout's Python module
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/devices.py
	$(LAYOUT_PY) layout/core.py

build/benches/vin_fast.inc: scripts/stimulus.py tests/cases/dc_inputs.csv tests/cases/residue_inputs.csv \
		tests/cases/overrange_inputs.csv
	$(PYTHON) scripts/stimulus.py

test: test-python test-rtl

# the measurement scripts and their tests need these
python-deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

test-python: python-deps
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/sequencer_tb.vvp
	$(VVP) $<

signoff: all
	$(SIGNOFF) run signoff/adc.toml

# the 16 fast inputs at typical, with their codes and transfer estimates
convert: python-deps all
	$(SIGNOFF) sim signoff/adc.toml convert --corner tt
	grep '^#\|_lsb' build/signoff/adc.sim.convert/spec/convert/tt/post.log

# OTA offset after auto-zero with one input device shifted by 12 mV, both speeds
offset:
	$(SIGNOFF) sim signoff/adc.toml ota_offset --corner tt --schematic --at fast=1
	$(SIGNOFF) sim signoff/adc.toml ota_offset --corner tt --schematic --at fast=0

# inputs beyond full scale, and EN low in mid-conversion, at typical and slow cold
overrange: all
	$(SIGNOFF) sim signoff/adc.toml overrange --corner tt,ss_cold

en-break: all
	$(SIGNOFF) sim signoff/adc.toml en_break --corner tt,ss_cold

# nulled OTA offset over the 8 fixed-seed mismatch samples, both speeds, typical and slow cold
offset-mismatch: all
	$(SIGNOFF) sim benches/mismatch.toml ota_offset --corner tt,ss_cold -j 2

# each block's shortest bench at the crossings of the ranges
crossings: all
	$(SIGNOFF) sim benches/crossings.toml comparator thresholds clock_phases startup stability \
		--corner ss_cold,ff_hot_low,ss_lowrc,ff_highrc -j 2
	$(SIGNOFF) sim benches/crossings.toml ota_offset --corner ss_cold,ff_hot_low,ss_lowrc,ff_highrc --at fast=0,1 \
		--schematic -j 2

# wake bench with EN moved over one CLK period at every corner, finer where RDY meets a CLK edge
wake-sweep: all
	$(PYTHON) scripts/wake_sweep.py --corners tt,ss_hot,ss_cold,ff_cold -j 4

# picture of the drawn core for the README (doc/layout_core.png is committed)
layout-png: layout
	$(LAYOUT_PY) scripts/layout_png.py build/gds/core.gds doc/layout_core.png

# the sequencer through the stock OpenROAD flow, with its slack, violations, area and power
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --out build/flow

clean:
	rm -rf build

# the sequencer's testbench in the loop model and its reset test, as signoff's sequencer bench runs them
.PHONY: sequencer-bench
sequencer-bench:
	$(PYTHON) scripts/sequencer_bench.py --check

# Real-number model
# The sine and the plot read the folders of earlier model runs; name others with MODEL_PARAMS and MODEL_RAMP_RUN.
.PHONY: model-sine inl-plot
MODEL_PARAMS ?= build/signoff/adc.sim.conv_fast/spec/conv_fast/tt/model.params
MODEL_RAMP_RUN ?= build/signoff/adc.sim.model_ramp/spec/model_ramp/ss_cold
MODEL_RAMP_LABEL ?= signoff sim model_ramp --corner ss_cold

# coherent sine through the model at both speeds with the .noise estimate added, power from the CI run
model-sine:
	$(PYTHON) scripts/model_run.py sine --params $(MODEL_PARAMS)

# INL and DNL curves of a model_ramp run (doc/inl_dnl.png is committed)
inl-plot:
	$(PYTHON) scripts/plot_linearity.py $(MODEL_RAMP_RUN) doc/inl_dnl.png --label "$(MODEL_RAMP_LABEL)"
