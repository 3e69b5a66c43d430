PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
RTL := rtl/reset_sync.sv rtl/deser_1to2.sv rtl/ospd.sv rtl/bbpd.sv rtl/bit_selector.sv \
	rtl/prbs_checker.sv rtl/freq_estimator.sv rtl/loop_filter.sv rtl/pi_encoder.sv \
	rtl/offset_cal.sv rtl/wake_seq.sv rtl/regs.sv rtl/rx_logic.sv
RTL_LEAVES := $(filter-out rx_logic,$(basename $(notdir $(RTL))))
RTL_BENCHES := tb_bit_selector tb_logic tb_reset
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv unit rtl-test lane model signoff test plots clean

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
	for bench in $(RTL_BENCHES); do \
		iverilog -g2012 -Wall -Wno-timescale -s $$bench -o build/rtl/$$bench.vvp tb/$$bench.sv $(RTL) \
			> build/rtl/$$bench.build.log 2>&1 || { cat build/rtl/$$bench.build.log; exit 1; }; \
	done
	vvp -n build/rtl/tb_bit_selector.vvp
	vvp -n build/rtl/tb_logic.vvp
	vvp -n build/rtl/tb_reset.vvp > build/rtl/tb_reset.log || { cat build/rtl/tb_reset.log; exit 1; }
	cat build/rtl/tb_reset.log
	grep -qx 'unknown_outputs = 0' build/rtl/tb_reset.log
	for module in $(RTL_LEAVES); do \
		verilator --lint-only -Wall rtl/$$module.sv || exit 1; \
		yosys -q -p "read_slang rtl/$$module.sv; synth -top $$module; tee -q -o build/rtl/$$module.stat stat" || exit 1; \
		! grep -q LATCH build/rtl/$$module.stat || { echo "latch in $$module"; exit 1; }; \
	done
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top rx_logic; tee -q -o build/rtl/rx_logic.stat stat"
	! grep -q LATCH build/rtl/rx_logic.stat

unit: venv rtl-test
	$(VPY) -m pytest -q tests

# SIGN-OFF
signoff: venv
	signoff run signoff/rx.toml

test: unit signoff

# LANE AT TYPICAL
lane: venv
	signoff sim signoff/rx.toml lane --corner tt_0v70_25c

# LANE TIME STEP
# The deck of the last `make lane` at a 1 ps step with PWL sources against the candidate steps and sources,
# four runs at a time. It takes about half an hour and is not part of CI.
.PHONY: lane-step
lane-step: venv
	$(VPY) -m measure.lane_step --source $(LANE_TT) --spiceinit build/signoff/rx.sim.lane/spice \
		--out build/lane_step --reference sparse:1 --runs klu:4 klu:3:behavioural klu:4:behavioural

# MODEL AT TYPICAL
model: venv
	signoff sim signoff/rx.toml model --corner tt_0v70_25c

# PLOTS
# The eye comes from the last `make lane`, and the training trace and margin scan from the block runs
# of the last `make model`.
LANE_TT := build/signoff/rx.sim.lane/spec/lane/tt_0v70_25c
MODEL_TT := build/signoff/rx.sim.model/spec/model/tt_0v70_25c

plots: venv
	$(VPY) -m channel.plot
	test -s $(LANE_TT)/eye.png
	cp $(LANE_TT)/eye.png doc/plots/eye_tt.png
	test -s $(MODEL_TT)/params.json
	$(VPY) -m model.run $(MODEL_TT)/params.json --out build/model_plots --plots > build/model_plots.log
	test -s build/model_plots/training.png
	test -s build/model_plots/margin.png
	cp build/model_plots/training.png doc/plots/training_tt.png
	cp build/model_plots/margin.png doc/plots/margin_tt.png

clean:
	rm -rf build
