SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
VENV := build/venv

RTL := rtl/sar_logic.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl synth test-rtl channel dark-vcm-high layout layout-figure test clean

all: rtl layout

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/sar_logic_tb.vvp: rtl/tb/sar_logic_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# synthesis check only; the hardened flow is a later part
synth: $(RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/yosys.log \
	  -p "read_slang $(RTL); synth -top sar_logic; check -assert; stat" > /dev/null
	@grep -A30 "Printing statistics" build/synth/yosys.log | grep -E "cells|DFF" | head -5

test-rtl: build/rtl/sar_logic_tb.vvp
	set -o pipefail; $(VVP) -n $< | tee build/rtl/sar_logic_tb.log

# one channel run at typical, with its codes
channel: rtl
	$(SIGNOFF) sim signoff/daylight_sar.toml channel --corner tt
	@grep "^row " build/signoff/daylight_sar.sim.channel/spec/channel/tt/run.log

# VCM 2 mV above the references' midpoint must fail dark_level; a recorded run, not in CI
dark-vcm-high: rtl
	-$(SIGNOFF) sim signoff/daylight_sar.toml channel --corner tt --at vcm_offset=0.002 \
	  --out build/dark_vcm_high
	@grep -E "^row |dcds_dark_lsb" build/dark_vcm_high/spec/channel/*/run.log

# python packages for the layout scripts, in the build folder so that an empty HOME works
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

layout: build/gds/cdac.gds

build/gds/cdac.gds: layout/cdac.py $(VENV)/.installed
	$(VENV)/bin/python layout/cdac.py

layout-figure: build/gds/cdac.gds
	$(KLAYOUT_PYTHON) layout/plot_cdac.py

test: rtl synth test-rtl layout
	./scripts/run_signoff $(CONFIGS)

clean:
	rm -rf build
