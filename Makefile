IVERILOG ?= iverilog -g2012
VVP      ?= vvp -n
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all rtl stimulus test test-rtl test-python signoff convert offset wake-sweep clean

all: rtl stimulus

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

stimulus: build/benches/vin_fast.inc

build/benches/vin_fast.inc: scripts/stimulus.py tests/cases/dc_inputs.csv tests/cases/residue_inputs.csv
	$(PYTHON) scripts/stimulus.py

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/sequencer_tb.vvp
	$(VVP) $<

signoff: all
	$(SIGNOFF) run signoff/adc.toml

# the 16 fast inputs at typical, with their codes
convert: all
	$(SIGNOFF) sim signoff/adc.toml conv_fast --corner tt
	grep '^#' build/signoff/adc.sim.conv_fast/spec/conv_fast/tt/post.log

# OTA offset after auto-zero with one input device shifted by 12 mV, both speeds
offset:
	$(SIGNOFF) sim signoff/adc.toml ota_offset --corner tt --schematic --at fast=1
	$(SIGNOFF) sim signoff/adc.toml ota_offset --corner tt --schematic --at fast=0

# wake bench with EN moved over one CLK period at every corner, finer where RDY meets a CLK edge
wake-sweep: all
	$(PYTHON) scripts/wake_sweep.py --corners tt,ss_hot,ss_cold,ff_cold -j 4

clean:
	rm -rf build
