ROOT := $(abspath .)
BUILD := $(ROOT)/build
PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/tune_null.toml

.PHONY: all test calibrate signoff clean

all: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(BUILD)
	touch $@

include $(sort $(wildcard mk/*.mk))

test: all
	$(PYTHON) -m pytest -q tests

CALIBRATE_RUN := $(BUILD)/signoff/tune_null.sim.calibrate/spec/calibrate/typ_rfamp_0.0_rfphase_0.0

calibrate: all
	$(PYTHON) -m meas.progress --log $(CALIBRATE_RUN)/run.log -- \
		signoff sim $(CONFIG) calibrate --corner typ --samples 0 --at rfamp=0 --at rfphase=0 | tee $(BUILD)/calibrate_typ.log
	$(PYTHON) -m meas.calibrate --dir $(CALIBRATE_RUN) --png $(BUILD)/calibrate_typ.png

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
