PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/model

.PHONY: all gmid layout test crossings datasheet clean

all: gmid cosim layout

# GM/ID TABLES
gmid: build/gmid/typ_nmos.csv

build/gmid/typ_nmos.csv: model/tsensor/product/gmid.py model/tsensor/measure/spice.py
	$(PYTHON) -m tsensor.product.gmid build --out build/gmid

include rtl/logic.mk

# LAYOUT
layout: build/gds/integrator1.gds doc/integrator1_layout.png

build/gds/integrator1.gds: layout/integrator1.py
	$(PYTHON) layout/integrator1.py

doc/integrator1_layout.png: build/gds/integrator1.gds layout/picture.py
	$(PYTHON) layout/picture.py

# CROSSINGS
# Each block's shortest bench with the passives' corner against the transistors', outside CI.
# The supply and temperature crossings are rows of the main configuration.
CROSSING_CORNERS = ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES = frontend opamp_loop phase1_loop settling opamp_loop2 hold comparator reset_switch latch clockgen
JOBS ?= 2

crossings: all
	mkdir -p build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--out build/crossings -j $(JOBS) 2>&1 | tee build/crossings.txt

# DATASHEET
# Curves of doc/datasheet.md from signoff run folders; draws, never simulates. Each bench's
# folder defaults to RUNS, e.g. make datasheet TEMPERATURE_RUNS=build/signoff/tsensor.sim.temperature
RUNS ?= build/signoff/tsensor
TEMPERATURE_RUNS ?= $(RUNS)
LOOP_RUNS ?= $(RUNS)
RESOLUTION_RUNS ?= $(RUNS)
CONVERSION_RUNS ?= $(RUNS)

datasheet:
	$(PYTHON) doc/datasheet.py --runs $(RUNS) --temperature $(TEMPERATURE_RUNS) --opamp-loop $(LOOP_RUNS) \
		--resolution $(RESOLUTION_RUNS) --conversion $(CONVERSION_RUNS)

# TESTS
test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
