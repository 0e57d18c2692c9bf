# ==============================================================================
# Makefile  build and bench targets of laddertrip
# ==============================================================================

SHELL     := /bin/bash
BUILD     := build
JOBS      := 2
VERILATOR := verilator
NGSPICE   := ngspice

RTL       := rtl/lt_ctrl.sv

.PHONY: build test search ctrl_tb ctrl_reset ctrl_flow cosim cosim_check layout core_png crossings yield_corners \
        unit_sweep unit_mismatch curves powerup_slow

# ------------------------------------------------------------------------------
# Build, tests and the main job
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

build: cosim layout

# pytest first, then the whole of sign-off on every configuration. The open
# items in signoff/pending are printed before the verdicts.
test: build
	python3 -m pytest -q
	@echo "--- signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Whole-circuit search at the typical corner for SENSE at 250 mV
search: build
	signoff sim signoff/laddertrip.toml search --corner tt --at vsense=0.25

# ------------------------------------------------------------------------------
# Controller testbench
# ------------------------------------------------------------------------------

CTRL_TB_DIR := $(BUILD)/ctrl_tb
CTRL_TB_SRC := tests/ctrl/ctrl_tb.sv

# The bench prints one "failures = N" line. A build or run that does not end
# with that line exits non-zero, so it can never read as a pass.
ctrl_tb:
	@rm -rf $(CTRL_TB_DIR)
	@mkdir -p $(CTRL_TB_DIR)
	@$(VERILATOR) --binary --timing -j $(JOBS) --timescale 1ns/1ps \
	    --Mdir $(CTRL_TB_DIR) --top-module ctrl_tb -o ctrl_tb \
	    $(RTL) $(CTRL_TB_SRC) > $(CTRL_TB_DIR)/build.log 2>&1 \
	  || { cat $(CTRL_TB_DIR)/build.log; echo "ctrl_tb: build failed" >&2; exit 1; }
	@$(CTRL_TB_DIR)/ctrl_tb +verilator+quiet > $(CTRL_TB_DIR)/run.log 2>&1; \
	  status=$$?; grep -v 'Verilog \$$finish$$' $(CTRL_TB_DIR)/run.log; \
	  if [ $$status -ne 0 ]; then echo "ctrl_tb: run failed ($$status)" >&2; exit 1; fi; \
	  if [ "$$(grep -cE '^failures = [0-9]+$$' $(CTRL_TB_DIR)/run.log)" != 1 ]; then \
	    echo "ctrl_tb: no single failures line" >&2; exit 1; fi

# ------------------------------------------------------------------------------
# Controller reset test in Icarus
# ------------------------------------------------------------------------------

CTRL_RESET_DIR := $(BUILD)/ctrl_reset

# Prints "unknown_outputs = N"; a failed build or run exits non-zero.
ctrl_reset:
	@rm -rf $(CTRL_RESET_DIR)
	@mkdir -p $(CTRL_RESET_DIR)
	@iverilog -g2012 -o $(CTRL_RESET_DIR)/sim $(RTL) tests/ctrl/ctrl_reset.sv
	@vvp -n $(CTRL_RESET_DIR)/sim > $(CTRL_RESET_DIR)/run.log 2>&1 \
	  || { cat $(CTRL_RESET_DIR)/run.log; echo "ctrl_reset: run failed" >&2; exit 1; }
	@grep -v 'finish called' $(CTRL_RESET_DIR)/run.log
	@test "$$(grep -cE '^unknown_outputs = [0-9]+$$' $(CTRL_RESET_DIR)/run.log)" = 1 \
	  || { echo "ctrl_reset: no single unknown_outputs line" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_DIR     := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_DIR)/results/sky130hd/lt_ctrl/base
FLOW_DRC     := $(FLOW_DIR)/reports/sky130hd/lt_ctrl/base/5_route_drc.rpt
LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Slack is taken again after the flow at each corner alone, with a 5 % derate,
# and the worst of the two is printed. The detailed router's report lists one
# "violation type" line for each violation that it left.
ctrl_flow:
	@rm -rf $(FLOW_DIR)
	@mkdir -p $(FLOW_DIR)
	@TMPDIR=/tmp $(MAKE) -s -C $(FLOW_DIR) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	    LADDERTRIP_ROOT=$(CURDIR) WORK_HOME=$(abspath $(FLOW_DIR)) NUM_CORES=$(JOBS) \
	    > $(FLOW_DIR)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_DIR)/flow.log; echo "ctrl_flow: flow failed" >&2; exit 1; }
	@test -f $(FLOW_RESULTS)/6_final.odb -a -f $(FLOW_DRC) \
	  || { echo "ctrl_flow: no final database or route report" >&2; exit 1; }
	@for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95; do \
	  RESULTS=$(FLOW_RESULTS) CORNER=$${corner%%:*} LIB=$(LIB_DIR)/sky130_fd_sc_hd__$${corner#*:}.lib \
	    openroad -exit -no_init flow/check.tcl 2>&1 | grep '^slack ' || exit 1; \
	done > $(FLOW_DIR)/slack.txt
	@test "$$(wc -l < $(FLOW_DIR)/slack.txt)" = 4 \
	  || { cat $(FLOW_DIR)/slack.txt; echo "ctrl_flow: slack not read at both corners" >&2; exit 1; }
	@cat $(FLOW_DIR)/slack.txt
	@awk '$$3 == "setup" { if (!n++ || $$4 < m) m = $$4 } END { print "setup_slack_ns = " m }' $(FLOW_DIR)/slack.txt
	@awk '$$3 == "hold"  { if (!n++ || $$4 < m) m = $$4 } END { print "hold_slack_ns = " m }' $(FLOW_DIR)/slack.txt
	@echo "drc_violations = $$(grep -c 'violation type' $(FLOW_DRC))"

# ------------------------------------------------------------------------------
# Controller library for d_cosim
# ------------------------------------------------------------------------------

COSIM_DIR     := $(BUILD)/cosim
COSIM_WRAPPER := benches/cosim/lt_ctrl_cosim.v
COSIM_LIB     := $(COSIM_DIR)/lt_ctrl_cosim.so

# vlnggen names the library after the first .v argument and writes it to the
# working directory. It exits 0 even when Verilator fails, so the library's
# presence is the test. The library is remade only when its sources change, so
# `make build` and `make test` in one CI run build it once.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_WRAPPER) $(RTL)
	@rm -rf $(COSIM_DIR)
	@mkdir -p $(COSIM_DIR)
	@cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module lt_ctrl_cosim -j $(JOBS) \
	    $(abspath $(COSIM_WRAPPER)) $(abspath $(RTL)) > build.log 2>&1 < /dev/null; true
	@test -f $(COSIM_LIB) \
	  || { cat $(COSIM_DIR)/build.log; echo "cosim: $(COSIM_LIB) not built" >&2; exit 1; }
	@echo "cosim: built $(COSIM_LIB)"

cosim_check: cosim
	@$(NGSPICE) -b benches/cosim_check.sp > $(COSIM_DIR)/cosim_check.log 2>&1 \
	  || { cat $(COSIM_DIR)/cosim_check.log; echo "cosim_check: ngspice failed" >&2; exit 1; }
	@grep -E '^cosim_(result|done_us) = ' $(COSIM_DIR)/cosim_check.log

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

LAYOUT_DIR := $(BUILD)/layout
CORE_GDS   := $(LAYOUT_DIR)/lt_core.gds
CORE_CELLS := cells/lt_core.spice cells/lt_ladder.spice cells/lt_cascode.spice cells/lt_mirror.spice

# The script writes the cell through Magic and fails when no GDS comes out.
layout: $(CORE_GDS)

$(CORE_GDS): layout/lt_core.py $(CORE_CELLS)
	@python3 layout/lt_core.py $(LAYOUT_DIR)

# The picture in the datasheet, drawn from the GDS
core_png: $(CORE_GDS)
	python3 layout/plot_core.py $(CORE_GDS) doc/lt_core.png

# ------------------------------------------------------------------------------
# Model yield and linearity of 10,000 parts at three corners
# ------------------------------------------------------------------------------

YIELD_DIR := $(BUILD)/yield

# Every corner is run and recorded, a failed one too, before the status is
# returned.
yield_corners: build
	@rm -rf $(YIELD_DIR); status=0; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/laddertrip.toml yield --corner $$corner -j $(JOBS) --out $(YIELD_DIR)/$$corner || status=1; \
	done; \
	python3 doc/record_yield.py $(YIELD_DIR) > doc/yield_corners.rst; \
	python3 doc/plot_yield.py $(YIELD_DIR)/ss_cold/spec/yield/ss_cold/yield.json; \
	exit $$status

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

CROSS_DIR     := $(BUILD)/crossings
CROSS_CONFIG  := crossings/crossings.toml
CROSS_BENCHES := ladder loops settle comp trip powerup supply
CROSS_CORNERS := ss_hv_cold ff_lv_hot ff_rc_high ss_rc_low

# One signoff sim a bench and corner, JOBS at a time. Every table is kept,
# failures too, and the collected tables go to $(CROSS_DIR)/tables.md.
crossings: build
	@rm -rf $(CROSS_DIR)
	@mkdir -p $(CROSS_DIR)
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "$$bench $$corner"; done; done \
	| xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	    --out $(CROSS_DIR)/$$0_$$1 > $(CROSS_DIR)/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "## $$bench at $$corner"; echo; \
	  cat $(CROSS_DIR)/$${bench}_$$corner/spec/table.md 2>/dev/null \
	    || { echo "no table"; tail -5 $(CROSS_DIR)/$${bench}_$$corner.log; }; echo; \
	done; done > $(CROSS_DIR)/tables.md
	@echo "crossings: tables in $(CROSS_DIR)/tables.md"

# ------------------------------------------------------------------------------
# Power-up on a 2 ms supply ramp, outside CI
# ------------------------------------------------------------------------------

POWERUP_DIR := $(BUILD)/powerup_slow

# The powerup bench's three cases at code 32 on a 2 ms ramp and its
# held-reference dip 30 us after that ramp, one corner after the other. Every
# corner is run and its table kept before the status is returned.
powerup_slow: build
	@rm -rf $(POWERUP_DIR); status=0; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/laddertrip.toml powerup --corner $$corner --at slow=1 --out $(POWERUP_DIR)/$$corner || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Ladder unit sweeps
# ------------------------------------------------------------------------------

SWEEP_DIR := $(BUILD)/sweeps

# Division error of a nominal-ratio ladder over segments, L and W/L at tt,
# ss_cold and ff_hot, as a Markdown table. Takes about ten minutes at JOBS=3.
unit_sweep:
	@rm -rf $(SWEEP_DIR)/unit $(SWEEP_DIR)/unit.md
	@mkdir -p $(SWEEP_DIR)
	@python3 sweeps/unit_sweep.py -j $(JOBS) --out $(SWEEP_DIR)/unit > $(SWEEP_DIR)/unit.md \
	  || { cat $(SWEEP_DIR)/unit.md; echo "unit_sweep: failed" >&2; exit 1; }
	@echo "unit_sweep: wrote $(SWEEP_DIR)/unit.md"

# Worst of 40 seeds at ss_cold for the stacked units near the chosen one
unit_mismatch:
	@rm -rf $(SWEEP_DIR)/mismatch $(SWEEP_DIR)/mismatch.md
	@mkdir -p $(SWEEP_DIR)
	@python3 sweeps/unit_sweep.py -j $(JOBS) --corners ss_cold --stacks 8 --lengths 8,12,16 --ratios 4,6 \
	    --samples 40 --out $(SWEEP_DIR)/mismatch > $(SWEEP_DIR)/mismatch.md \
	  || { cat $(SWEEP_DIR)/mismatch.md; echo "unit_mismatch: failed" >&2; exit 1; }
	@echo "unit_mismatch: wrote $(SWEEP_DIR)/mismatch.md"

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------

CURVES_DIR     := $(BUILD)/curves
CURVES_CONFIG  := sweeps/curves.toml
CURVES_JOBS    := 3
CURVES_CORNERS := tt,ss_cold,ff_hot
OVERDRIVES     := 0.002,0.005,0.01,0.02,0.05
TEMPERATURES   := -40,-10,27,55,85
CODE_CHANGES   := 1,63,3132,6300

# One signoff sim a bench over its corners, VTH at the decks' 0.25 V. A failed
# run stops the target before the plots, which read the run folders' logs.
curves: build
	@rm -rf $(CURVES_DIR)
	@mkdir -p $(CURVES_DIR)
	signoff sim $(CURVES_CONFIG) delay_od --corner $(CURVES_CORNERS) --samples 0 -j $(CURVES_JOBS) \
	    --at od=$(OVERDRIVES) --out $(CURVES_DIR)/delay
	signoff sim $(CURVES_CONFIG) hysteresis --corner $(CURVES_CORNERS) --samples 0 -j $(CURVES_JOBS) \
	    --at temp=$(TEMPERATURES) --out $(CURVES_DIR)/hysteresis
	signoff sim $(CURVES_CONFIG) settling --corner tt --samples 0 -j $(CURVES_JOBS) \
	    --at change=$(CODE_CHANGES) --out $(CURVES_DIR)/settling
	python3 doc/plot_delay.py $(CURVES_DIR)/delay
	python3 doc/plot_hysteresis.py $(CURVES_DIR)/hysteresis
	python3 doc/plot_settling.py $(CURVES_DIR)/settling
