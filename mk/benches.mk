CONFIG ?= signoff/tune_null.toml
CORNER ?= typ
BENCHES := gain hd3 noise startup loop modes
RFAMP := 0.0935,0.035,-0.035,-0.0935
CROSSED := ss_hv_cold,ff_lv_hot,ss_bcs,ff_wcs
CROSSED_BENCHES := loop startup modes step hd3
JOBS ?= $(shell nproc)

.PHONY: benches rfamp crossed $(addprefix bench-,$(BENCHES))

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/bench-$*

# self-mixing cases at typ, outside ci
rfamp: all
	signoff sim $(CONFIG) calibrate --corner typ --samples 0 --at rfamp=$(RFAMP) --at rfphase=0 --at reltol=1e-3 -j $(JOBS) --out $(BUILD)/signoff/rfamp

# crossings of process, supply, temperature and passives, outside ci
crossed: all
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) --out $(BUILD)/signoff/crossed
