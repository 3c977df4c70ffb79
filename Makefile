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

.PHONY: all rtl gmid layout layout-png test logic-reset channel crossings signoff pending check clean

all: rtl gmid

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

rtl: $(COSIM) $(RESET)

$(COSIM): rtl/unamux_cal_cosim.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(RESET): tb/unamux_cal_reset_tb.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic-reset: $(RESET)
	@vvp -n $(RESET)

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------

gmid: $(TABLES)

$(TABLES): tools/gmid.py
	$(PYTHON) tools/gmid.py tables --out $(BUILD)/gmid --work $(BUILD)/gmid/work --jobs $(JOBS)

# ----------------------------------------------------------------------------
# OTA layout
# ----------------------------------------------------------------------------

layout: $(OTA_GDS)

$(OTA_GDS): layout/unamux_ota.py layout/pcell.py cells/unamux_ota.spice
	$(PYTHON) layout/unamux_ota.py --out $@

layout-png: $(OTA_GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(OTA_GDS) -rd png=$(OTA_PNG)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

channel: all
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
