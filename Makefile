PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
RTL := rtl/reset_sync.sv rtl/deser_1to2.sv rtl/ospd.sv rtl/bbpd.sv rtl/bit_selector.sv \
	rtl/prbs_checker.sv rtl/freq_estimator.sv rtl/loop_filter.sv rtl/pi_encoder.sv \
	rtl/offset_cal.sv rtl/wake_seq.sv rtl/regs.sv rtl/rx_logic.sv
RTL_LEAVES := $(filter-out rx_logic,$(basename $(notdir $(RTL))))
RTL_BENCHES := tb_bit_selector tb_logic tb_reset
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv unit rtl-test ibis ami lane model signoff test plots clean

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

# IBIS RECEIVER MODEL
# The ibis bench at the three corners, the model written from its runs into build/ibis and read back
# against them. The unit tests then hold the committed ibis/prelock_rx.ibs to this one.
IBIS_CORNERS := tt_0v70_25c,ss_0v665_100c,ff_0v735_0c
ibis: venv
	rm -rf build/ibis
	mkdir -p build/ibis
	signoff sim signoff/rx.toml ibis -j 1 --corner $(IBIS_CORNERS) --out build/ibis/signoff \
		> build/ibis/signoff.log 2>&1 || { cat build/ibis/signoff.log; exit 1; }
	$(VPY) -m ibis.generate build/ibis/signoff/spec/ibis --out build/ibis/prelock_rx.ibs
	$(VPY) -m ibis.reader build/ibis/prelock_rx.ibs --runs build/ibis/signoff/spec/ibis

# AMI MODEL
# The receiver model for pyibis-ami and channel simulators, and the driver that runs its logic on a
# word stimulus for the check against the RTL.
AMI_FLAGS := -O2 -std=c++17 -Wall -Wextra -Werror
AMI_LOGIC := ami/receiver_logic.cpp ami/receiver_logic.h

build/ami/prelock_rx.so: ami/prelock_ami.cpp $(AMI_LOGIC)
	mkdir -p build/ami
	$(CXX) $(AMI_FLAGS) -shared -fPIC -fvisibility=hidden -o $@ ami/prelock_ami.cpp ami/receiver_logic.cpp

build/ami/word_driver: ami/word_driver.cpp $(AMI_LOGIC)
	mkdir -p build/ami
	$(CXX) $(AMI_FLAGS) -o $@ ami/word_driver.cpp ami/receiver_logic.cpp

ami: build/ami/prelock_rx.so build/ami/word_driver

unit: venv rtl-test ibis ami
	$(VPY) -m pytest -q tests

# SIGN-OFF
signoff: venv ami
	signoff run signoff/rx.toml

test: unit signoff

# LANE AT TYPICAL
lane: venv ami
	signoff sim signoff/rx.toml lane --corner tt_0v70_25c

# LANE TIME STEP
# The deck of the last `make lane` at a 1 ps step with PWL sources against the candidate steps and sources,
# four runs at a time. It takes about half an hour and is not part of CI.
.PHONY: lane-step
LANE_TT := build/signoff/rx.sim.lane/spec/lane/tt_0v70_25c
lane-step: venv
	$(VPY) -m measure.lane_step --source $(LANE_TT) --spiceinit build/signoff/rx.sim.lane/spice \
		--out build/lane_step --reference sparse:1 --runs klu:4 klu:3:behavioural klu:4:behavioural

# CLOSED-LOOP LANE AT BOTH OFFSETS
# The lane_loop bench at -5,000 and +5,000 ppm at the three corners, all six runs at a time; CI runs -5,000 ppm
# at tt alone. It takes about 25 minutes on 6 cores and is not part of CI. The table is written whether or not
# a run fails, and the target fails when any run failed or missed a bar.
LANE_LOOP_PPM := -5000 5000
.PHONY: lane-loop
lane-loop: venv
	rm -rf build/lane_loop
	mkdir -p build/lane_loop
	for ppm in $(LANE_LOOP_PPM); do \
		signoff sim signoff/rx.toml lane_loop -D lane_loop_ppm=$$ppm -j 3 \
			--corner tt_0v70_25c,ss_0v665_100c,ff_0v735_0c --out build/lane_loop/ppm$$ppm \
			> build/lane_loop/ppm$$ppm.log 2>&1 & \
	done; wait
	status=0; $(VPY) -m measure.loop_summary $(addprefix build/lane_loop/ppm,$(LANE_LOOP_PPM)) \
		> build/lane_loop/summary.md || status=1; cat build/lane_loop/summary.md; exit $$status

# PI CODE STEPPING, TWO TURNS
# clk_rx, one PI, its phase buffers and the divider stepped 1, 2, 3 and 4 codes a word through two turns
# each way across 127 to 0 at the slow and fast corners, against the static table of that corner's pi
# bench run, three runs at a time. The bench runs first unless PI_TURNS_BENCH names a signoff folder that
# holds them. It takes about two hours on 3 cores and is not part of CI. Any pulse under 110 ps,
# misplaced edge, edge off its code or divider slip fails the target once every run is written.
PI_TURNS_CORNERS := ss_0v665_100c ff_0v735_0c
PI_TURNS_STEPS ?= 1 2 3 4
PI_TURNS_BENCH ?=
PI_TURNS_JOBS ?= 3
.PHONY: pi-turns
pi-turns: venv
	mkdir -p build/pi_turns
	bench=$(PI_TURNS_BENCH); if [ -z "$$bench" ]; then \
		bench=build/pi_turns/signoff; \
		signoff sim signoff/rx.toml pi -j 1 --corner ss_0v665_100c,ff_0v735_0c --out $$bench \
			> build/pi_turns/signoff.log 2>&1; \
	fi; \
	status=0; for corner in $(PI_TURNS_CORNERS); do \
		rm -rf build/pi_turns/$$corner; \
		SPICE_USERINIT_DIR=$(CURDIR)/$$bench/spice tclsh benches/pi.tcl -mode turns -jobs $(PI_TURNS_JOBS) -turn-steps "$(PI_TURNS_STEPS)" \
			-like $$bench/spec/pi/$$corner -out build/pi_turns/$$corner \
			> build/pi_turns/$$corner.log 2>&1 || { status=1; echo "pi-turns: $$corner failed"; }; \
		cat build/pi_turns/$$corner.log; \
	done; exit $$status

# SAMPLER MISMATCH, 64 DRAWS
# The sampler bench's flow on 64 draws at each corner, three groups of eight at a time, on the header and
# cells of a fresh eight-draw run. A corner that fails is written into the summary. It takes about
# 40 minutes on 3 cores and is not part of CI.
SAMPLER_CORNERS := tt_0v70_25c ss_0v665_100c ff_0v735_0c
.PHONY: sampler-draws
sampler-draws: venv
	rm -rf build/sampler_draws
	mkdir -p build/sampler_draws
	signoff sim signoff/rx.toml sampler -j 3 --out build/sampler_draws/signoff > build/sampler_draws/signoff.log 2>&1 || true
	for corner in $(SAMPLER_CORNERS); do \
		tclsh benches/sampler.tcl --draws 64 --jobs 3 --like build/sampler_draws/signoff/spec/sampler/$$corner \
			--out build/sampler_draws/$$corner > build/sampler_draws/$$corner.log 2>&1 \
			|| echo "sampler-draws: $$corner failed, see build/sampler_draws/$$corner.log"; \
	done
	$(VPY) -m measure.sampler_bench summary $(addprefix build/sampler_draws/,$(SAMPLER_CORNERS)) \
		> build/sampler_draws/summary.json
	cat build/sampler_draws/summary.json

# PI MISMATCH, 32 DRAWS
# The pi_mismatch bench on 32 drawn chips and the nominal one at the slow corner, three runs at a time, with
# the link model on each chip. It takes the header and cells of a signoff run of the model bench at that
# corner, from PI_MISMATCH_MODEL or a fresh run (about 2 CPU minutes). It takes about 45 minutes on 3 cores
# and is not part of CI. The figures, the bench's log and draws.json stay in build/pi_mismatch whether or not
# the bench fails, and the target then fails.
PI_MISMATCH_MODEL ?=
PI_MISMATCH_DRAWS ?= 32
PI_MISMATCH_JOBS ?= 3
.PHONY: pi-mismatch
pi-mismatch: venv
	mkdir -p build/pi_mismatch
	rm -rf build/pi_mismatch/ss_0v665_100c build/pi_mismatch/figures.txt build/pi_mismatch/bench.log
	model=$(PI_MISMATCH_MODEL); if [ -z "$$model" ]; then \
		model=build/pi_mismatch/signoff; \
		signoff sim signoff/rx.toml model -j 1 --corner ss_0v665_100c --out $$model \
			> build/pi_mismatch/signoff.log 2>&1; \
	fi; \
	status=0; SPICE_USERINIT_DIR=$$(realpath $$model)/spice tclsh benches/pi_mismatch.tcl \
		-draws $(PI_MISMATCH_DRAWS) -jobs $(PI_MISMATCH_JOBS) -like $$model/spec/model/ss_0v665_100c \
		-out build/pi_mismatch/ss_0v665_100c > build/pi_mismatch/figures.txt 2> build/pi_mismatch/bench.log \
		|| { status=1; echo "pi-mismatch: the bench failed, see build/pi_mismatch/bench.log"; }; \
	cat build/pi_mismatch/figures.txt build/pi_mismatch/bench.log; exit $$status

# CROSSED CORNERS
# Each block's shortest bench at four crossings of process, supply, temperature and passives beyond the
# locked corners, four runs at a time. It takes about an hour on 4 cores and is not part of CI.
.PHONY: crossed
crossed: venv
	tclsh benches/crossed.tcl -jobs 4

# MODEL AT TYPICAL
model: venv
	signoff sim signoff/rx.toml model --corner tt_0v70_25c

# ROUTED LOGIC
# The OpenROAD flow of rx_logic with its timing and energy, as sign-off runs it. The picture of the routed
# logic is copied into doc/plots.
.PHONY: flow
flow: venv
	signoff sim signoff/rx.toml flow
	test -s build/signoff/rx.sim.flow/spec/flow/tt_0v70_25c/routed_logic.png
	cp build/signoff/rx.sim.flow/spec/flow/tt_0v70_25c/routed_logic.png doc/plots/routed_logic.png

# PLOTS
# The eyes at the three corners, the training trace and margin scan from the typical model bench's block runs,
# the closed-loop lane's training trace over its model twin, and the routed logic, all from one sign-off run (by
# default the last `make test`).
PLOTS_RUN ?= build/signoff/rx
PLOT_CORNERS := tt_0v70_25c ss_0v665_100c ff_0v735_0c
MODEL_TT := $(PLOTS_RUN)/spec/model/tt_0v70_25c

plots: venv
	$(VPY) -m channel.plot
	for corner in $(PLOT_CORNERS); do \
		test -s $(PLOTS_RUN)/spec/lane/$$corner/eye.png || { echo "plots: no eye in $(PLOTS_RUN) at $$corner"; exit 1; }; \
		cp $(PLOTS_RUN)/spec/lane/$$corner/eye.png doc/plots/eye_$${corner%%_*}.png; \
	done
	test -s $(MODEL_TT)/params.json
	$(VPY) -m model.run $(MODEL_TT)/params.json --out build/model_plots --plots > build/model_plots.log
	test -s build/model_plots/training.png
	test -s build/model_plots/margin.png
	cp build/model_plots/training.png doc/plots/training_tt.png
	cp build/model_plots/margin.png doc/plots/margin_tt.png
	test -s $(PLOTS_RUN)/spec/flow/tt_0v70_25c/routed_logic.png
	cp $(PLOTS_RUN)/spec/flow/tt_0v70_25c/routed_logic.png doc/plots/routed_logic.png
	test -s $(PLOTS_RUN)/spec/lane_loop/tt_0v70_25c/training.png
	cp $(PLOTS_RUN)/spec/lane_loop/tt_0v70_25c/training.png doc/plots/training_lane_loop.png

# DATASHEET TABLES
# doc/datasheet_results.rst from the same sign-off run. RUN_NAME says which run that is, for the file's header.
RUN_NAME ?= $(PLOTS_RUN)
.PHONY: datasheet-tables
datasheet-tables: venv
	{ echo ".. Generated by make datasheet-tables (measure/results_table.py) from $(RUN_NAME). Do not edit."; \
	  echo; echo "Rows at every corner"; echo "~~~~~~~~~~~~~~~~~~~~"; echo; \
	  $(VPY) -m measure.results_table $(PLOTS_RUN)/spec --bits --rst || exit 1; \
	  echo; echo "Energy by block"; echo "~~~~~~~~~~~~~~~"; echo; \
	  $(VPY) -m measure.results_table $(PLOTS_RUN)/spec --energy --rst || exit 1; \
	} > build/datasheet_results.rst
	mv build/datasheet_results.rst doc/datasheet_results.rst

clean:
	rm -rf build
