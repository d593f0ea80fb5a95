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

# unit tests, then the sign-offs of the drawn core and of the whole circuit side by side (the core's
# is printed after the whole circuit's); either failing fails the target
test: all gmid layout
	$(PYTHON) -m pytest -q tests
	mkdir -p $(BUILD)
	signoff run signoff/lawtune_core.toml > $(BUILD)/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/lawtune.toml; whole=$$?; \
	wait $$core; status=$$?; cat $(BUILD)/signoff_core.log; \
	[ $$whole -eq 0 ] && [ $$status -eq 0 ]

clean:
	rm -rf $(BUILD)
