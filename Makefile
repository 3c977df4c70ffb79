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

.PHONY: all rtl gmid test logic-reset channel signoff pending check clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

channel: all
	signoff sim signoff/unamux.toml channel --corner tt

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all test signoff

clean:
	rm -rf $(BUILD)
