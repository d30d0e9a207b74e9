LAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_CELLS := mixer_quad ota cmfb
GDS := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(LAYOUT_CELLS)))

.PHONY: gds layout-png

all: gds

gds: $(GDS)

$(BUILD)/layout.stamp: layout/requirements.txt
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: PYTHON_EXE, the python with the klayout module, is not set" >&2; exit 1; }
	$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check -r layout/requirements.txt
	mkdir -p $(BUILD)
	touch $@

# the kit's pcell library writes and removes <tempdir>/<module>_pre.py while it loads, so every
# drawing process gets its own temp folder to keep parallel cells and other builds apart
LAYOUT_TMP := $(BUILD)/tmp

$(BUILD)/gds/%.gds: layout/draw.py $(BUILD)/layout.stamp
	mkdir -p $(LAYOUT_TMP)/$*
	TMPDIR=$(LAYOUT_TMP)/$* $(LAYOUT_PYTHON) layout/draw.py $(BUILD)/gds $*

# pictures for doc/, written from the gds
layout-png: gds
	mkdir -p $(LAYOUT_TMP)/png
	TMPDIR=$(LAYOUT_TMP)/png $(LAYOUT_PYTHON) layout/draw.py --png doc $(BUILD)/gds $(LAYOUT_CELLS)

# magic's netlist with parallel fingers merged, which the channel's benches simulate
EXTRACTED := $(addprefix $(BUILD)/extracted/,$(addsuffix .merged.spice,$(LAYOUT_CELLS)))

all: extracted

.PHONY: extracted

extracted: $(EXTRACTED)

$(BUILD)/extracted/%.merged.spice: $(BUILD)/gds/%.gds spice/%.spice extract/merge.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) extract/merge.py $(BUILD)/extracted/$*.spice $@
