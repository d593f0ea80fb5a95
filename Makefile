# lawtune build and test
PYTHON ?= python3
BUILD  := build

.PHONY: all cosim gmid cal test clean

all: cosim

cosim: $(BUILD)/cosim/lawtune_sar_cosim.so

$(BUILD)/cosim/lawtune_sar_cosim.so: rtl/lawtune_sar.sv rtl/lawtune_sar_cosim.sv rtl/build_cosim.sh
	sh rtl/build_cosim.sh $(BUILD)/cosim

gmid:
	$(PYTHON) gmid/sweep.py $(BUILD)/gmid

# the calibration at typical, with its results
cal: all
	signoff sim signoff/lawtune.toml cal --corner tt --samples 0

# the drawn core (build/gds, not committed) and its picture; KLAYOUT_PYTHON must have the klayout module
SCHEMATIC ?= ip/lawtune_core.spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout layout-png
layout:
	$(PYTHON) layout/lawtune_core.py $(SCHEMATIC) -o $(BUILD)/gds/lawtune_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py $(BUILD)/gds/lawtune_core.gds layout/lawtune_core.png

# unit tests, then the sign-off of the drawn core and of the whole circuit
test: all gmid layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lawtune_core.toml
	signoff run signoff/lawtune.toml

clean:
	rm -rf $(BUILD)
