LOGIC_DIR := $(BUILD)/logic
LOGIC_RTL := $(ROOT)/rtl/sar_trim_cosim.sv $(ROOT)/rtl/sar_trim.sv

.PHONY: logic

all: logic

logic: $(LOGIC_DIR)/sar_trim_cosim.so

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in under that name. ngspice exits with 0 when the build
# fails, so the library itself is tested.
$(LOGIC_DIR)/sar_trim_cosim.so: $(LOGIC_RTL)
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	ln -s $(ROOT)/rtl/sar_trim_cosim.sv $(LOGIC_DIR)/sar_trim_cosim.v
	cd $(LOGIC_DIR) && ngspice vlnggen sar_trim_cosim.v $(ROOT)/rtl/sar_trim.sv > vlnggen.log 2>&1
	test -s $@ || { tail -20 $(LOGIC_DIR)/vlnggen.log; exit 1; }

# search bench, reset test and the stock flow, outside make all
.PHONY: logic-bench flow

logic-bench:
	$(PYTHON) -m logic.bench --dir $(BUILD)/logic_bench

flow:
	$(PYTHON) -m logic.flow --dir $(BUILD)/flow
