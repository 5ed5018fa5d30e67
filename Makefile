PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/model

.PHONY: all gmid layout test clean

all: gmid cosim layout

# GM/ID TABLES
gmid: build/gmid/typ_nmos.csv

build/gmid/typ_nmos.csv: model/tsensor/gmid.py model/tsensor/spice.py
	$(PYTHON) -m tsensor.gmid build --out build/gmid

include rtl/logic.mk

# LAYOUT
layout: build/gds/integrator1.gds doc/integrator1_layout.png

build/gds/integrator1.gds: layout/integrator1.py
	$(PYTHON) layout/integrator1.py

doc/integrator1_layout.png: build/gds/integrator1.gds layout/picture.py
	$(PYTHON) layout/picture.py

# TESTS
test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
