# lawtune build and test
PYTHON ?= python3
BUILD  := build

.PHONY: all cosim kitcells gmid cal test clean

all: cosim kitcells

cosim: $(BUILD)/cosim/lawtune_sar_cosim.so

$(BUILD)/cosim/lawtune_sar_cosim.so: rtl/lawtune_sar.sv rtl/lawtune_sar_cosim.sv rtl/build_cosim.sh
	sh rtl/build_cosim.sh $(BUILD)/cosim

# the kit's standard cells as laid out: Magic extracts the kit's own layouts (junctions, capacitance)
kitcells: $(BUILD)/kitcells/sky130_fd_sc_hd_laid_out.spice

$(BUILD)/kitcells/sky130_fd_sc_hd_laid_out.spice: layout/kit_cells.py
	$(PYTHON) layout/kit_cells.py -o $@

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

# unit tests, then the sign-off of the drawn core and that of the whole circuit, one after the other,
# so that the whole circuit's verdict ends the output; either failing fails the target
test: all gmid layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lawtune_core.toml; core=$$?; \
	signoff run signoff/lawtune.toml; whole=$$?; \
	[ $$core -eq 0 ] && [ $$whole -eq 0 ]

clean:
	rm -rf $(BUILD)
