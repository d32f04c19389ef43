# quest-stripe read channel

PYTHON ?= python3
CONFIG := signoff/channel.toml

.PHONY: all setup logic logic-bench stimuli tables test signoff decode model crossings flow clean

all: logic

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib

logic: build/logic/sar_cal.vvp build/logic/sar_cal_power.inc

build/logic/sar_cal.vvp: logic/sar_cal.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# the logic's supply current from the kit's Liberty, which the supply bench adds
build/logic/sar_cal_power.inc: logic/sar_cal.sv logic/power.py
	mkdir -p build/logic
	$(PYTHON) logic/power.py $@

# the logic's self-checking bench and reset test, as signoff runs them
logic-bench:
	$(PYTHON) logic/bench.py build/logic_bench

# generated files, committed with their generators
stimuli:
	cd benches && $(PYTHON) stimulus.py

tables:
	$(PYTHON) sizing/gmid.py

# the drawn blocks, each from its own script
LAYOUTS := core bias comparator tracker
.PHONY: layout
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/primitives.py $(wildcard circuits/*.spice)
	$(PYTHON) layout/$*.py

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

# the main job: one long record at typical, 38 dB range, 7 mVpp, 20 kb/s
decode: setup logic
	signoff sim $(CONFIG) decode_long --corner tt --at gain_sel=1 --at head_mvpp=7 --at bitrate=20000 -j 1 --out build/decode

# the model at typical, both ranges, and its agreement with the transistors
model: setup logic layout
	signoff sim $(CONFIG) model_bits model_agree --corner tt -j 3 --out build/model

# each block's shortest bench at the crossings of the ranges, outside CI; the Crossings document keeps the table
crossings: logic layout
	signoff sim benches/crossings.toml comparator tracker preamp_loop idac_span bias_loop startup supply -j 4 --out build/crossings

# the calibration logic through the stock OpenROAD flow, with its timing and routing figures
flow:
	$(PYTHON) logic/flow.py --work build/flow

clean:
	rm -rf build
