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

# unit tests, then the whole sign-off
test: all gmid
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lawtune.toml

clean:
	rm -rf $(BUILD)
