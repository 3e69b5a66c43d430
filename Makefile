PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
RTL := rtl/deser_1to2.sv rtl/ospd.sv rtl/bit_selector.sv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv unit rtl-test lane signoff test plots clean

all: test

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# UNIT TESTS
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/tb_bit_selector.vvp tb/tb_bit_selector.sv $(RTL)
	vvp -n build/rtl/tb_bit_selector.vvp
	for module in deser_1to2 ospd bit_selector; do \
		verilator --lint-only -Wall rtl/$$module.sv || exit 1; \
		yosys -q -p "read_slang rtl/$$module.sv; synth -top $$module" || exit 1; \
	done

unit: venv rtl-test
	$(VPY) -m pytest -q tests

# SIGN-OFF
signoff: venv
	signoff run signoff/rx.toml

test: unit signoff

# LANE AT TYPICAL
lane: venv
	signoff sim signoff/rx.toml lane --corner tt_0v70_25c

# PLOTS
# The eye comes from the last `make lane`.
LANE_TT := build/signoff/rx.sim.lane/spec/lane/tt_0v70_25c

plots: venv
	$(VPY) -m channel.plot
	test -s $(LANE_TT)/eye.png
	cp $(LANE_TT)/eye.png doc/plots/eye_tt.png

clean:
	rm -rf build
