# Sikomp build, simulation and checks

CORNER ?= typical
TEMP ?= 25
VDD ?= 1.2
VCM ?= 0.25
SEED ?= 0

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

COSIM_SO := build/cosim/sikomp_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables size cosim logic-cells layout rules pictures sim vcm-sweep model datasheet-plots crossings check test signoff clean

all: size cosim logic-cells layout

# Python packages, installed once per requirements.txt
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

tables: deps
	$(PYTHON) design/tables.py

size: tables
	$(PYTHON) design/size.py

cosim: $(COSIM_SO)

# vlnggen exits 0 even when Verilator fails, so the script removes the old library and checks for a new one
$(COSIM_SO): rtl/sikomp_cal.sv rtl/sikomp_cal_cosim.sv benches/cosim/build.py
	$(PYTHON) benches/cosim/build.py

logic-cells: build/rtl/sikomp_cal_cells.spice

build/rtl/sikomp_cal_cells.spice: rtl/sikomp_cal.sv rtl/synth_cells.py
	$(PYTHON) rtl/synth_cells.py

LAYOUT_BLOCKS := preamp latch trimdac

layout: deps $(LAYOUT_BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/mos.py
	$(PYTHON) layout/$*.py

# the layout reads the DAC's constants and switch controls from its schematic generator
build/gds/trimdac.gds: circuits/trimdac.py

# LU.b and the wide-metal spacing, measured by our own script as well as by the kit's deck
rules: layout
	$(PYTHON) layout/rules.py $(LAYOUT_BLOCKS:%=build/gds/%.gds)

pictures: layout
	$(PYTHON) layout/picture.py $(LAYOUT_BLOCKS)

SIM_ARGS = --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --vcm $(VCM) --seed $(SEED)

sim: deps cosim logic-cells
	$(PYTHON) -m benches.function $(SIM_ARGS)
	$(PYTHON) -m benches.supply $(SIM_ARGS)

vcm-sweep: deps
	$(PYTHON) -m benches.vcm_sweep --corner slow_hot > doc/vcm-sweep.md
	cat doc/vcm-sweep.md

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done
	@echo "== preamp gain at every corner and trim reach at fast_cold, extracted core"
	@grep -E '^preamp_gain,|^trim_range,fast_cold' build/signoff/sikomp/spec/values.csv

JOBS ?= 2
MODEL_SAMPLES ?= 8

# the model fitted on MODEL_SAMPLES mismatch samples of the schematic, then 10,000 model parts
model: deps
	$(PYTHON) -m model --corner $(CORNER) --vcm $(VCM) --samples $(MODEL_SAMPLES) --jobs $(JOBS)

# datasheet figures on the extracted core, outside CI (about 35 minutes on 2 cores)
EXTRACTED := $(LAYOUT_BLOCKS:%=build/extracted/%.spice)

datasheet-plots: deps cosim logic-cells layout
	signoff extract signoff/sikomp.toml $(LAYOUT_BLOCKS)
	$(PYTHON) -m benches.characterise --jobs $(JOBS)
	$(PYTHON) doc/plots.py
	$(PYTHON) -m model --corner typical --vcm 0.25 --samples $(MODEL_SAMPLES) --jobs $(JOBS) --netlists $(EXTRACTED)
	cp build/model/typical/model-residual.png doc/plot-model-residual.png
	cp build/model/typical/model-errors.png doc/plot-model-errors.png

crossings: deps cosim
	$(PYTHON) -m benches.crossings --jobs $(JOBS) > build/crossings.md
	mv build/crossings.md doc/crossings.md
	cat doc/crossings.md

check: test rules signoff

clean:
	rm -rf build
