PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CORNER ?= tt
PYTHON ?= python3
BUILD := build

MODEL_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

.PHONY: all rtl wakeup test signoff block clean

all: rtl

# BLOCK BENCHES
# make block BENCH=benches/blocks/rfmix.sp CORNER=tt
$(BUILD)/lib/$(CORNER).sp:
	mkdir -p $(dir $@)
	printf '* models at $(CORNER)\n.lib $(MODEL_LIB) $(CORNER)\n' > $@

block: $(BUILD)/lib/$(CORNER).sp
	mkdir -p $(BUILD)/blocks/$(notdir $(basename $(BENCH)))
	cd $(BUILD)/blocks/$(notdir $(basename $(BENCH))) && \
	  ngspice -b $(abspath $(BUILD)/lib/$(CORNER).sp) $(abspath $(BENCH))

clean:
	rm -rf $(BUILD)
