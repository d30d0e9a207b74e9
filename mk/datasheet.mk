DATASHEET_BUILD ?= $(BUILD)
DATASHEET_LABEL ?= signoff run on $(shell git -C $(DATASHEET_BUILD)/.. rev-parse --short HEAD)
DATASHEET_OUT := $(BUILD)/datasheet

.PHONY: datasheet

# plots and tables of doc/datasheet.rst from a whole signoff run in DATASHEET_BUILD (make signoff)
datasheet: all
	$(PYTHON) -m datasheet.supply --run $(DATASHEET_BUILD)/signoff/tune_null/spec/calibrate/typ --out $(DATASHEET_OUT)/supply
	$(PYTHON) -m datasheet.area --build $(DATASHEET_BUILD) --out $(DATASHEET_OUT)/area.csv
	$(PYTHON) -m datasheet --build $(DATASHEET_BUILD) --label "$(DATASHEET_LABEL)" \
		--supply $(DATASHEET_OUT)/supply/supply.csv --area $(DATASHEET_OUT)/area.csv
