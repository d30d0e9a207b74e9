MODEL_CORNER ?= typ
VALUES ?= $(BUILD)/signoff/tune_null/spec/values.csv

.PHONY: model model-compare

model: all
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 --out $(BUILD)/signoff/model

# the model's residuals of the mismatch samples beside the transistors', from a full run's values.csv
model-compare: all
	signoff sim $(CONFIG) model --corner typ --samples 0 --out $(BUILD)/signoff/model-typ
	$(PYTHON) -m model.compare $(VALUES) $(BUILD)/signoff/model-typ/spec/model/typ/model.json
