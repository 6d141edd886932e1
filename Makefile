# ullpeak builds and local checks

NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen

BUILD := build

# controller sources
CTRL_RTL  := rtl/pdd_ctrl.sv
COSIM_RTL := rtl/pdd_ctrl_cosim.sv
CTRL_TB   := tests/rtl/pdd_ctrl_tb.sv tests/rtl/vth_recovery_check.sv

COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/pdd_ctrl_cosim.so
RTL_DIR   := $(BUILD)/rtl

MAGIC     ?= magic
PYTHON_EXE ?= python3
PDK_ROOT  ?= /opt/pdk
# Magic's start-up file finds the kit through the environment
export PDK_ROOT
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

SHELL := /bin/bash

.PHONY: all test signoff phase-sweep arm-sweep release-sweep cosim rtl-test logic-test record record-icarus layout layout-png flow datasheet clean

all: cosim

# d_cosim library
# vlnggen names its output after the first source ending in .v, so the wrapper
# goes in through a .v link to come out as pdd_ctrl_cosim.so. The script quits
# with status 0 even when Verilator fails, so the library itself is checked.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(CTRL_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(COSIM_RTL)) $(COSIM_DIR)/pdd_ctrl_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) $(VLNGGEN) -- $(abspath $(CTRL_RTL)) pdd_ctrl_cosim.v \
		< /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# controller testbench
rtl-test: $(CTRL_RTL) $(CTRL_TB)
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s pdd_ctrl_tb -o $(RTL_DIR)/pdd_ctrl_tb.vvp $(CTRL_TB) $(CTRL_RTL)
	$(VVP) -n $(RTL_DIR)/pdd_ctrl_tb.vvp

# controller testbenches with the model cells, and the reset test (bench logic)
logic-test:
	python3 benches/logic.py --dir $(BUILD)/logic

# the model's 10,000-pulse record with the built-in typical values, built by Verilator;
# record-icarus runs the same sources in Icarus (about 20 minutes)
record:
	python3 benches/record.py --dir $(BUILD)/record

record-icarus:
	python3 benches/record.py --simulator icarus --dir $(BUILD)/record-icarus

# drawn pdh cell: Magic in batch writes build/layout/pdh.gds and pdh.mag
layout: $(LAYOUT_DIR)/pdh.gds

$(LAYOUT_DIR)/pdh.gds: layout/pdh.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/pdh.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pdh.tcl < /dev/null > $(LAYOUT_DIR)/pdh.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/pdh.log; exit 1; }
	@grep -q "^pdh: " $(LAYOUT_DIR)/pdh.log || { tail -20 $(LAYOUT_DIR)/pdh.log; echo "layout/pdh.tcl did not finish"; exit 1; }
	@test -f $@

# the committed picture of the drawn cell
layout-png: $(LAYOUT_DIR)/pdh.gds
	$(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/pdh.gds doc/pdh_layout.png

# controller through the stock OpenROAD flow into build/flow, with its figures
flow: $(CTRL_RTL) flow/config.mk flow/constraint.sdc flow/run.sh
	bash flow/run.sh

# datasheet curves and the table of rows in the datasheet and README, from the last
# signoff run of ullpeak (SPEC=folder to read another run, RUN="words" to name it in the
# tables); needs matplotlib (python3 -m pip install matplotlib)
SPEC ?= $(BUILD)/signoff/ullpeak/spec
RUN  ?= $(SPEC)/values.csv
datasheet:
	python3 doc/datasheet.py --spec $(SPEC) --run "$(RUN)" --table doc/datasheet.md --table README.md --out doc/plots

# the whole sign-off: build what it needs (the d_cosim library and the drawn cell), then
# run every configuration in signoff/ (the drawn pdh cell alone, then the whole of ullpeak);
# only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that
# failed stands in signoff/pending
CONFIGS := signoff/pdh.toml signoff/ullpeak.toml

signoff: cosim layout
	mkdir -p $(BUILD)
	set -o pipefail; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee $(BUILD)/signoff-$$name.log || exit 1; \
	  case "$$(tail -n 1 $(BUILD)/signoff-$$name.log)" in \
	    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
	    *) echo "sign-off verdict of $$config is neither PASS nor OPEN"; exit 1 ;; \
	  esac; \
	done

# the project's tests: build from source, the controller's testbench, the unit tests, then
# the whole sign-off
test: cosim rtl-test layout
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(MAKE) --no-print-directory signoff

# the DAQ's read grid swept in 20 ns steps across the second cell's arm at every corner
# (bench phase of signoff/sweep.toml, about 80 runs); CI runs the losing phase in bench pair
PHASES  ?= 300n,320n,340n,360n,380n,400n,420n,440n,460n,480n,500n,520n,540n,560n,580n,600n
CORNERS ?= tt,ss_cold,ff_hot,ss_hot,ff_cold
JOBS    ?= $(shell nproc)
phase-sweep: cosim layout
	mkdir -p $(BUILD)
	set -o pipefail; signoff sim signoff/sweep.toml phase --corner $(CORNERS) --at phase=$(PHASES) \
	  -j $(JOBS) --out $(BUILD)/phase-sweep | tee $(BUILD)/phase-sweep.log

# a pile-up and an unpiled pulse 1.5 us after it, with the DAQ's read grid, and so the held
# cell's release, moved in 50 ns steps over one read period and in 10 ns steps from 0.60 to
# 0.80 us and from 0.96 to 0.99 us (bench release_phase, whose rows in signoff/ullpeak.toml
# CI runs): piles 0.50, 0.55 and 0.60 us apart, third pulses of 0.3, 0.9 and 1.3 V at five
# corners, 1800 runs. The pile and the spacing are given, or signoff would add those of the
# rows to every run.
RELEASE_PHASES  ?= $(shell seq -s, -f '%gn' 0 50 950),$(shell seq -s, -f '%gn' 600 10 800),$(shell seq -s, -f '%gn' 960 10 990)
RELEASE_AMPS    ?= 0.3,0.9,1.3
RELEASE_PILES   ?= 500n,550n,600n
RELEASE_SPACING ?= 1.5u
RELEASE_CORNERS ?= $(CORNERS)
release-sweep: cosim layout
	mkdir -p $(BUILD)
	set -o pipefail; signoff sim signoff/sweep.toml release_phase --corner $(RELEASE_CORNERS) \
	  --at amp=$(RELEASE_AMPS) --at phase=$(RELEASE_PHASES) --at pile=$(RELEASE_PILES) \
	  --at spacing=$(RELEASE_SPACING) -j $(JOBS) --out $(BUILD)/release-sweep | tee $(BUILD)/release-sweep.log

# two 1.3 V pulses through the whole circuit at every corner (bench arm of signoff/sweep.toml,
# 70 runs of 4.5 us): spacing in 50 ns steps on a 0.2 V baseline, then the baseline in 10 mV
# steps at 1.5 us; then the model at tt in Icarus, spacing in 10 ns steps. Writes the table
# and plot under doc/ (ARM_RUN="words" names the run in them); needs matplotlib
SPACINGS  ?= 1200n,1250n,1300n,1350n,1400n,1450n,1500n
BASELINES ?= 0.17,0.18,0.19,0.2,0.21,0.22,0.23
MODEL_SPACINGS ?= 1250:1500:10
ARM_RUN   ?= a local run of make arm-sweep
ARM_DIR   ?= $(BUILD)/arm-sweep
arm-sweep: cosim layout
	mkdir -p $(ARM_DIR)
	set -o pipefail; status=0; \
	signoff sim signoff/sweep.toml arm --corner $(CORNERS) --at spacing=$(SPACINGS) \
	  -j $(JOBS) --out $(ARM_DIR)/spacing | tee $(ARM_DIR)/spacing.log || status=1; \
	signoff sim signoff/sweep.toml arm --corner $(CORNERS) --at baseline=$(BASELINES) \
	  -j $(JOBS) --out $(ARM_DIR)/baseline | tee $(ARM_DIR)/baseline.log || status=1; \
	python3 benches/arm_sweep.py --runs $(ARM_DIR) --corners $(CORNERS) \
	  --spacings $(SPACINGS) --baselines $(BASELINES) --model-spacings $(MODEL_SPACINGS) \
	  --jobs $(JOBS) --run-name "$(ARM_RUN)" \
	  --csv doc/arm_sweep.csv --table doc/arm_sweep.md --plot doc/plots/arm_sweep.png || status=1; \
	exit $$status

clean:
	rm -rf $(COSIM_DIR) $(RTL_DIR) $(LAYOUT_DIR) $(BUILD)/flow
