PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CORNER ?= tt
PYTHON ?= python3
BUILD := build
CONFIG := signoff/daeweavercal.toml

MODEL_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

.PHONY: all rtl wakeup test signoff bench block clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/wake_seq.vvp

$(BUILD)/rtl/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# MAIN JOB
# One closed-loop wake-up on transistors at typical, recorded in runs/wakeup.csv.
wakeup: rtl
	mkdir -p $(BUILD)
	signoff sim $(CONFIG) selfcal --corner tt 2>&1 | tee $(BUILD)/wakeup.log
	$(PYTHON) -m measure.record $(BUILD)/wakeup.log selfcal tt \
	  "signoff sim $(CONFIG) selfcal --corner tt" > $(BUILD)/wakeup.csv
	mv $(BUILD)/wakeup.csv runs/wakeup.csv

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG)

# ONE SIGN-OFF BENCH AT ONE CORNER
# make bench BENCH=delay CORNER=ss_cold
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
