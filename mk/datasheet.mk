DATASHEET_BUILD ?= $(BUILD)
DATASHEET_LABEL ?= signoff run on $(shell git -C $(DATASHEET_BUILD)/.. rev-parse --short HEAD)
DATASHEET_OUT := $(BUILD)/datasheet
INTEGRATION_OUT := $(BUILD)/signoff/integration
INTEGRATION_LABEL ?= run on $(shell git -C $(ROOT) rev-parse --short HEAD)
INTEGRATION_JOBS ?= 2

.PHONY: datasheet integration

# the integrator's figures at the four corners, outside ci
integration: all
	signoff sim signoff/integration/integration.toml rf_pins clk_pin baseband \
		--corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j $(INTEGRATION_JOBS) --out $(INTEGRATION_OUT)

# plots and tables of doc/datasheet.rst and the results table of README.md from a whole signoff run in
# DATASHEET_BUILD (make signoff)
datasheet: all integration
	$(PYTHON) -m datasheet.supply --run $(DATASHEET_BUILD)/signoff/tune_null/spec/calibrate/typ --out $(DATASHEET_OUT)/supply
	$(PYTHON) -m datasheet.area --build $(DATASHEET_BUILD) --out $(DATASHEET_OUT)/area.csv
	$(PYTHON) -m datasheet --build $(DATASHEET_BUILD) --label "$(DATASHEET_LABEL)" \
		--supply $(DATASHEET_OUT)/supply/supply.csv --area $(DATASHEET_OUT)/area.csv \
		--integration $(INTEGRATION_OUT) --integration-label "$(INTEGRATION_LABEL)"
