# lawtune build and test
PYTHON ?= python3
BUILD  := build

.PHONY: all cosim gmid test signoff clean

all: cosim

cosim: $(BUILD)/cosim/lawtune_sar_cosim.so

$(BUILD)/cosim/lawtune_sar_cosim.so: rtl/lawtune_sar.sv rtl/lawtune_sar_cosim.sv rtl/build_cosim.sh
	sh rtl/build_cosim.sh $(BUILD)/cosim

gmid:
	$(PYTHON) gmid/sweep.py $(BUILD)/gmid

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lawtune.toml

clean:
	rm -rf $(BUILD)
