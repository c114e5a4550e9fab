SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
VENV := build/venv

RTL := rtl/sar_logic.sv
comma := ,
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl model synth flow devices test-rtl test-python test-logic channel dark-vcm-high convergence crossings layout layout-figure datasheet-figures results test clean

all: rtl layout

rtl: build/rtl/sar_logic.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/sar_logic_tb.vvp: rtl/tb/sar_logic_tb.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the column model under Verilator, for the model and agreement benches
MODEL := model/model_random.sv model/sampler_model.sv model/refsw_model.sv model/cdac_model.sv \
  model/comparator_model.sv model/daylight_sar_model.sv
VERILATOR ?= verilator
model: build/model_vl/model_sim

build/model_vl/model_sim: $(MODEL) $(RTL) model/verilator/harness.cpp
	@mkdir -p build/model_vl
	$(VERILATOR) --cc --exe --build -O3 -Wno-fatal -Wno-WIDTHEXPAND --top-module daylight_sar_model \
	  -Mdir build/model_vl/obj -o ../model_sim -CFLAGS -O2 $(MODEL) $(RTL) model/verilator/harness.cpp \
	  > build/model_vl/build.log 2>&1 || { tail -20 build/model_vl/build.log; exit 1; }

# synthesis check only
synth: $(RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/yosys.log \
	  -p "read_slang $(RTL); synth -top sar_logic; check -assert; stat" > /dev/null
	@grep -A30 "Printing statistics" build/synth/yosys.log | grep -E "cells|DFF" | head -5

# the logic through the stock OpenROAD flow, timed at slow and fast Liberty
flow:
	flow/harden

# the specification's three kit devices, nfet_01v8, pfet_01v8 and cap_mim_m3_1, and no other
# in the analog netlists and the layout scripts
DEVICE_SOURCES := $(wildcard spice/*.sp) $(wildcard layout/*.tcl) $(wildcard layout/*.py)
devices:
	PYTHONPATH=python $(PYTHON) -m daylight_sar.devices $(DEVICE_SOURCES)

test-rtl: build/rtl/sar_logic_tb.vvp
	set -o pipefail; $(VVP) -n $< | tee build/rtl/sar_logic_tb.log

# the trim search and the linearity measurement; unittest before 3.12 passes on no tests,
# so an empty run is failed here
test-python: $(VENV)/.installed
	@mkdir -p build/python
	set -o pipefail; PYTHONPATH=python $(VENV)/bin/python -m unittest discover -s python/tests \
	  2>&1 | tee build/python/unittest.log
	@! grep -q "^Ran 0 tests" build/python/unittest.log

# the logic around the ideal column model, and the reset test
test-logic:
	IVERILOG=$(IVERILOG) VVP=$(VVP) ./tests/logic/run_logic

# one channel run at typical, with its codes
channel: rtl
	$(SIGNOFF) sim signoff/daylight_sar.toml channel --corner tt
	@grep "^row " build/signoff/daylight_sar.sim.channel/spec/channel/tt/run.log

# VCM 2 mV above the references' midpoint must fail dark_level; a recorded run, not in CI
dark-vcm-high: rtl
	-$(SIGNOFF) sim signoff/daylight_sar.toml channel --corner tt --at vcm_offset=0.002 \
	  --out build/dark_vcm_high
	@grep -E "^row |dcds_dark_lsb" build/dark_vcm_high/spec/channel/*/run.log

# Each channel bench at each corner against a run at ten times tighter reltol and half
# the time step; the codes of every row must agree. CHOSEN may name the folder of a whole
# signoff run of this tree instead of running the chosen settings again. A recorded run,
# not in CI.
CORNERS := tt,ss_cold,ff_hot
CHOSEN ?= build/convergence/chosen
convergence: rtl layout
	@mkdir -p build/convergence doc/runs
	$(SIGNOFF) sim signoff/daylight_sar.toml channel channel35 --corner $(CORNERS) --samples 0 -j 3 \
	  --at accuracy_tight=1 --out build/convergence/tight > build/convergence/tight.log 2>&1 & \
	if [ "$(CHOSEN)" = build/convergence/chosen ]; then \
	  $(SIGNOFF) sim signoff/daylight_sar.toml channel channel35 --corner $(CORNERS) --samples 0 -j 3 \
	    --out build/convergence/chosen > build/convergence/chosen.log 2>&1; \
	fi; wait
	./scripts/compare_codes $(CHOSEN) build/convergence/tight $(subst $(comma), ,$(CORNERS)) \
	  > doc/runs/convergence.txt; status=$$?; cat doc/runs/convergence.txt; exit $$status

# Each block's shortest bench at the crossings of the supply, temperature, process and
# passive ranges that the sign-off corners leave out. A recorded run, not in CI.
CROSSINGS := ss_hot ff_hot_low ss_cold_lowrc ff_hot_highrc
CROSSING_BENCHES := sampler refsw vcm_return trimsw topswitch comparator comparator_memory comparator_noise
crossings: rtl layout
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/daylight_sar.toml $(CROSSING_BENCHES) --corner $$corner -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	{ echo "# made by make crossings: each block's shortest bench at the crossings, drawn blocks from their extracted layouts and the others from their schematics"; \
	  for corner in $(CROSSINGS); do echo; echo "## $$corner"; \
	    grep -E "^row |^[a-z_0-9]+ $$corner" build/crossings/$$corner.log; done; } \
	  > doc/runs/crossings.txt
	@cat doc/runs/crossings.txt

# python packages for the layout scripts, in the build folder so that an empty HOME works
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

DRAWN := preamp latch bias sampler topswitch
layout: build/gds/cdac.gds $(DRAWN:%=build/gds/%.gds)

build/gds/cdac.gds: layout/cdac.py $(VENV)/.installed
	$(VENV)/bin/python layout/cdac.py

# the comparator's and the sampler's blocks, placed by Magic's sky130 device procedures;
# each script writes the GDS that GDS names
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds/magic/$*
	rm -f $@
	cd build/gds/magic/$* && GDS=$(abspath $@) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$<: no GDS written" >&2; exit 1; }

layout-figure: layout
	$(KLAYOUT_PYTHON) layout/plot.py cdac $(DRAWN)

# the datasheet's curves: a model run at tt with mismatch and the comparator at ss_cold
# over its input, then the plots. A recorded run, not in CI.
OVERDRIVES := 0.1m,0.2m,0.4m,1m,3m,10m
datasheet-figures: rtl model layout $(VENV)/.installed
	rm -rf build/datasheet
	$(SIGNOFF) sim signoff/daylight_sar.toml model --corner tt --samples 2 --out build/datasheet/model
	$(SIGNOFF) sim signoff/daylight_sar.toml comparator --corner ss_cold --samples 0 \
	  --at overdrive=$(OVERDRIVES) --out build/datasheet/comparator
	$(VENV)/bin/python scripts/datasheet_figures.py

# the datasheet's table of every row, from the last whole run of make test
results:
	$(PYTHON) scripts/results_table.py

test: devices rtl model synth test-rtl test-python layout
	./scripts/run_signoff $(CONFIGS)

clean:
	rm -rf build
