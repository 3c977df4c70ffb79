# ============================================================================
# Makefile     UNAMUX build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

RTL     := rtl/unamux_cal.sv
COSIM   := $(BUILD)/rtl/unamux_cal.vvp
RESET   := $(BUILD)/rtl/unamux_cal_reset_tb.vvp
TABLES  := $(BUILD)/gmid/summary_tt.csv
OTA_GDS := $(BUILD)/layout/unamux_ota.gds
OTA_PNG := doc/unamux_ota_layout.png

.PHONY: all deps rtl gmid layout layout-png test logic-reset channel crossings signoff pending check clean

all: deps rtl gmid

# ----------------------------------------------------------------------------
# Packages
# ----------------------------------------------------------------------------
# The pinned Python packages, and patch for the sign-off's planted faults.
# The stamp is remade whenever requirements.txt changes.

DEPS := $(BUILD)/deps.stamp

deps: $(DEPS)

$(DEPS): requirements.txt
	command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq patch >/dev/null; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-script-location -r requirements.txt
	@mkdir -p $(@D)
	@touch $@

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

BENCH   := $(BUILD)/rtl/unamux_cal_tb.vvp

# The clock gate is the kit's cell, simulated with the kit's own model. Only
# its module is taken from the library, whose other cells hold specify blocks
# that Icarus does not read.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
GATE_MODEL  := $(BUILD)/rtl/sg13g2_lgcp_1.v
CELL_MODELS := $(GATE_MODEL) $(KIT_VERILOG)/sg13g2_udp.v

.PHONY: logic

rtl: $(COSIM) $(RESET) $(BENCH)

$(GATE_MODEL): $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $<; } > $@.part
	grep -q '^endmodule' $@.part && mv $@.part $@

$(COSIM): rtl/unamux_cal_cosim.sv $(RTL) $(CELL_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -s unamux_cal_cosim -o $@ $^

$(RESET): tb/unamux_cal_reset_tb.sv $(RTL) $(CELL_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -s unamux_cal_reset_tb -o $@ $^

$(BENCH): tb/unamux_cal_tb.sv $(RTL) $(CELL_MODELS)
	@mkdir -p $(@D)
	iverilog -g2012 -s unamux_cal_tb -o $@ $^

logic-reset: $(RESET)
	@vvp -n $(RESET)

# Both benches always run. A failed simulation or a missing figure line fails.
logic: $(RESET) $(BENCH)
	@status=0; \
	vvp -n $(RESET) > $(RESET:.vvp=.log) 2>&1 || status=1; \
	vvp -n $(BENCH) > $(BENCH:.vvp=.log) 2>&1 || status=1; \
	cat $(RESET:.vvp=.log) $(BENCH:.vvp=.log); \
	grep -q '^unknown_outputs = [0-9][0-9]*$$' $(RESET:.vvp=.log) || { echo "no unknown_outputs line"; status=1; }; \
	grep -q '^failures = [0-9][0-9]*$$' $(BENCH:.vvp=.log) || { echo "no failures line"; status=1; }; \
	exit $$status

# ----------------------------------------------------------------------------
# Calibration logic flow
# ----------------------------------------------------------------------------

.PHONY: flow

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------

gmid: $(TABLES)

$(TABLES): tools/gmid.py | $(DEPS)
	$(PYTHON) tools/gmid.py tables --out $(BUILD)/gmid --work $(BUILD)/gmid/work --jobs $(JOBS)

# ----------------------------------------------------------------------------
# OTA layout
# ----------------------------------------------------------------------------

layout: $(OTA_GDS)

$(OTA_GDS): layout/unamux_ota.py layout/pcell.py cells/unamux_ota.spice | $(DEPS)
	$(PYTHON) layout/unamux_ota.py --out $@

layout-png: $(OTA_GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(OTA_GDS) -rd png=$(OTA_PNG)

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Outside CI. One signoff sim run a bench and corner in build/plots, then one
# PNG a curve in doc/plots; `make -j2 plots` keeps to two simulations at once.

PLOTS      := $(BUILD)/plots
PLOT_PNGS  := $(addprefix doc/plots/,calibration_tt.png gain_error.png settle_ss_cold.png loop_ff_hot.png \
                                     noise_density.png calibration_yield.png)
PLOT_INPUT := signoff/parts/benches.toml $(wildcard benches/lib/*.spice) $(wildcard cells/*.spice) \
              $(OTA_GDS) $(COSIM)
PLOT_AT_loop := --at cload=1e-12,3e-12

plot_bench  = $(firstword $(subst _, ,$1))
plot_corner = $(patsubst $(call plot_bench,$1)_%,%,$1)

.PHONY: plots

plots: $(PLOT_PNGS)

# A run's log is its target, and is moved in place only when the run passes.
$(PLOTS)/%.log: $(PLOT_INPUT)
	@mkdir -p $(@D)
	rm -rf $(PLOTS)/$*
	signoff sim signoff/unamux.toml $(call plot_bench,$*) --corner $(call plot_corner,$*) \
	    $(PLOT_AT_$(call plot_bench,$*)) --out $(PLOTS)/$* > $@.part 2>&1 && mv $@.part $@

$(PLOTS)/gain_tt.log $(PLOTS)/gain_ss_cold.log $(PLOTS)/gain_ff_hot.log: benches/gain.sp
$(PLOTS)/settle_ss_cold.log: benches/settle.sp
$(PLOTS)/loop_ff_hot.log: benches/loop.sp
$(PLOTS)/channel_tt.log: benches/channel.sp
$(PLOTS)/noise_tt.log $(PLOTS)/noise_ss_cold.log: benches/noise.sp
$(PLOTS)/model_tt.log $(PLOTS)/model_ss_cold.log $(PLOTS)/model_ff_hot.log: model/unamux_model.py

doc/plots/gain_error.png: tools/plot_curves.py $(PLOTS)/gain_tt.log $(PLOTS)/gain_ss_cold.log $(PLOTS)/gain_ff_hot.log
	$(PYTHON) tools/plot_curves.py gain $(PLOTS)/gain_tt $(PLOTS)/gain_ss_cold $(PLOTS)/gain_ff_hot --out $@

doc/plots/settle_ss_cold.png: tools/plot_curves.py $(PLOTS)/settle_ss_cold.log
	$(PYTHON) tools/plot_curves.py settle $(PLOTS)/settle_ss_cold --out $@

doc/plots/loop_ff_hot.png: tools/plot_curves.py $(PLOTS)/loop_ff_hot.log
	$(PYTHON) tools/plot_curves.py loop $(PLOTS)/loop_ff_hot --out $@

doc/plots/calibration_tt.png: tools/plot_curves.py $(PLOTS)/channel_tt.log
	$(PYTHON) tools/plot_curves.py channel $(PLOTS)/channel_tt --out $@

doc/plots/noise_density.png: tools/plot_curves.py $(PLOTS)/noise_tt.log $(PLOTS)/noise_ss_cold.log
	$(PYTHON) tools/plot_curves.py noise $(PLOTS)/noise_tt $(PLOTS)/noise_ss_cold --out $@

doc/plots/calibration_yield.png: tools/plot_curves.py $(PLOTS)/model_tt.log $(PLOTS)/model_ss_cold.log $(PLOTS)/model_ff_hot.log
	$(PYTHON) tools/plot_curves.py yield $(PLOTS)/model_tt $(PLOTS)/model_ss_cold $(PLOTS)/model_ff_hot --out $@

# ----------------------------------------------------------------------------
# Figures of two sign-off runs
# ----------------------------------------------------------------------------
# Each run folder holds the values.csv of every configuration from
# build/signoff/NAME/spec, copied by hand after a CI run.

RUN_BEFORE := doc/runs/e63aebb
RUN_AFTER  := doc/runs/64eccd7

.PHONY: compare

compare: doc/figures_before_after.md

doc/figures_before_after.md: tools/compare_runs.py $(wildcard $(RUN_BEFORE)/*.csv $(RUN_AFTER)/*.csv)
	$(PYTHON) tools/compare_runs.py $(RUN_BEFORE) $(RUN_AFTER) signoff/unamux.toml signoff/unamux_ota.toml > $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

channel: deps rtl layout
	signoff sim signoff/unamux.toml channel --corner tt

# Each block's shortest bench at the corners that the sign-off does not hold,
# outside CI; one log a run in build/crossings.
CROSS_BENCHES := switch switch_unpowered refstart por dac_start dac_mismatch comp loop
CROSS_CORNERS := sf_cold fs_cold ff_hot_low ss_cold_bcs ss_cold_io_low ff_hot_wcs

crossings: all layout
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'at=; [ $$0 = loop ] && at="--at cload=1e-12,3e-12"; \
	    signoff sim benches/crossings.toml $$0 --corner $$1 $$at --out $(BUILD)/crossings/$$0_$$1 \
	    > $(BUILD)/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	@grep -h "^row" $(BUILD)/crossings/*.log

signoff: all layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all test signoff

clean:
	rm -rf $(BUILD)
