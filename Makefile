PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CORNER ?= tt
PYTHON ?= python3
BUILD := build
CONFIG := signoff/daeweavercal.toml
NETLIST := schematic with detmix extracted

.PHONY: all rtl wakeup wakeup-mismatch test signoff bench block crossed track-ron flow clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: $(BUILD)/rtl/wake_seq.vvp

$(BUILD)/rtl/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# DETECTION MIXER LAYOUT
# Magic draws detmix into build/layout/detmix.gds. Its input is /dev/null so that a Tcl error ends
# the run instead of leaving Magic at its prompt. The benches simulate build/layout/detmix.spice,
# Magic's capacitance-only extraction with each transistor's fingers merged into one device.
.PHONY: layout
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/detmix.gds
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/detmix.tcl \
	  < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $(BUILD)/layout/detmix.gds
	rm -rf $(BUILD)/layout/extract
	mkdir -p $(BUILD)/layout/extract
	cp $(BUILD)/layout/detmix.gds $(BUILD)/layout/extract/
	LAYOUT_DIR=$(BUILD)/layout/extract magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/extract.tcl \
	  < /dev/null > $(BUILD)/layout/extract/magic.log 2>&1
	$(PYTHON) layout/merge_fingers.py $(BUILD)/layout/extract/detmix_flat.spice $(BUILD)/layout/detmix.spice detmix

# MAIN JOB
# One closed-loop wake-up on transistors at typical, recorded in runs/wakeup.csv.
wakeup: rtl layout
	mkdir -p $(BUILD)
	signoff sim $(CONFIG) selfcal --corner tt --samples 0 2>&1 | tee $(BUILD)/wakeup.log
	$(PYTHON) -m measure.record $(BUILD)/wakeup.log selfcal tt \
	  "signoff sim $(CONFIG) selfcal --corner tt --samples 0" "$(NETLIST)" > $(BUILD)/wakeup.csv
	mv $(BUILD)/wakeup.csv runs/wakeup.csv

# MISMATCH WAKE-UPS
# The sign-off's eight fixed mismatch seeds of the whole macro at typical, with the drawn detmix,
# eight at a time.
MISMATCH_SAMPLES := 8
MISMATCH_RUN := signoff sim $(CONFIG) selfcal --corner tt --samples $(MISMATCH_SAMPLES) -j 8
wakeup-mismatch: rtl layout
	mkdir -p $(BUILD)
	$(MISMATCH_RUN) --out $(BUILD)/wakeup_mismatch 2>&1 | tee $(BUILD)/wakeup_mismatch.log
	$(PYTHON) -m measure.mismatch $(BUILD)/wakeup_mismatch/spec/selfcal tt "$(NETLIST)" "$(MISMATCH_RUN)" \
	  irr_db image_mv wanted_mv vc_held_mv vcm_held_mv ready_us ripple_peak_mv > $(BUILD)/wakeup_mismatch.csv
	mv $(BUILD)/wakeup_mismatch.csv runs/wakeup_mismatch.csv

# PHASE AND GAIN PARTS OF EACH MISMATCH SEED
# The model's calibration runs at the eight seeds, split at the held control of the sign-off's own
# mismatch wake-ups (or those of make wakeup-mismatch, with WAKEUPS=build/wakeup_mismatch/spec/selfcal).
WAKEUPS ?= $(BUILD)/signoff/daeweavercal/spec/selfcal
SPLIT_RUN := signoff sim $(CONFIG) model --corner tt --samples $(MISMATCH_SAMPLES) -j 8
.PHONY: mismatch-split
mismatch-split: rtl layout
	mkdir -p $(BUILD)
	$(SPLIT_RUN) --out $(BUILD)/mismatch_split 2>&1 | tee $(BUILD)/mismatch_split.log
	$(PYTHON) -m measure.split $(WAKEUPS) $(BUILD)/mismatch_split/spec/model tt "$(SPLIT_RUN)" \
	  > $(BUILD)/mismatch_split.csv; status=$$?; mv $(BUILD)/mismatch_split.csv runs/mismatch_split.csv; exit $$status

# CROSSED CORNERS
# Every block's shortest bench at the three crossed corners, recorded in runs/crossed.csv.
crossed: layout
	mkdir -p $(BUILD)
	signoff sim benches/crossed/crossed.toml rfmix ifmix bias mainpath delay stab_aux stab_det \
	  --corner ss_cold_low,ff_hot_1v62,ff_cold_high -j 2 --out $(BUILD)/crossed 2>&1 | tee $(BUILD)/crossed.log
	$(PYTHON) -m measure.crossed benches/crossed/crossed.toml $(BUILD)/crossed.log runs/crossed.csv \
	  "signoff sim benches/crossed/crossed.toml rfmix ifmix bias mainpath delay stab_aux stab_det --corner ss_cold_low,ff_hot_1v62,ff_cold_high -j 2"

# SEQUENCER THROUGH THE STOCK FLOW
# Work folders go to build/flow.
flow:
	$(PYTHON) flow/run.py

# DATASHEET CURVES
# The delay pair's correction over the held control's reach at four corners, beside the rejection
# against the held phase error at typical, one ngspice run each at a time. The rejection sweep takes
# the schematics, which give the same receive-mode figures as the extracted detmix in a quarter of
# the time. A corner that fails is recorded as such, and the target then fails.
CURVES := benches/curves/curves.toml
CURVE_CORNERS := tt,ss_cold,ss_hot,ff_cold
DELAY_SWEEP := signoff sim $(CURVES) delay_sweep --corner $(CURVE_CORNERS) -j 1
IRR_SWEEP := signoff sim $(CURVES) irr_sweep --corner tt --schematic
.PHONY: curves curves-delay curves-irr
curves: rtl layout
	$(MAKE) -j 2 curves-delay curves-irr

curves-delay:
	mkdir -p $(BUILD)/curves
	$(DELAY_SWEEP) --out $(BUILD)/curves/delay 2>&1 | tee $(BUILD)/curves/delay_sweep.log
	$(PYTHON) -m measure.curves $(BUILD)/curves/delay delay_sweep $(CURVE_CORNERS) \
	  control_v,vcp_v,vcn_v,phase_deg,correction_deg "$(NETLIST)" "$(DELAY_SWEEP)" \
	  > $(BUILD)/curves/delay_sweep.csv; status=$$?; \
	  mv $(BUILD)/curves/delay_sweep.csv runs/delay_sweep.csv; exit $$status

curves-irr:
	mkdir -p $(BUILD)/curves
	$(IRR_SWEEP) --out $(BUILD)/curves/irr 2>&1 | tee $(BUILD)/curves/irr_sweep.log
	$(PYTHON) -m measure.curves $(BUILD)/curves/irr irr_sweep tt \
	  control_v,vcp_v,vcn_v,phase_deg,phase_error_deg,image_mv,wanted_mv,irr_db,gain_ratio \
	  schematic "$(IRR_SWEEP)" > $(BUILD)/curves/irr_sweep.csv; status=$$?; \
	  mv $(BUILD)/curves/irr_sweep.csv runs/irr_sweep.csv; exit $$status

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: rtl layout
	signoff run $(CONFIG)

# ONE SIGN-OFF BENCH AT ONE CORNER
# make bench BENCH=delay CORNER=ss_cold
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TRACK SWITCH ON-RESISTANCE AT SS_COLD
track-ron: layout
	signoff sim benches/blocks/blocks.toml track_ron --corner ss_cold
	$(PYTHON) -m measure.sweep $(BUILD)/signoff/blocks.sim.track_ron/spec/track_ron/ss_cold/run.log \
	  "vc_v,ron_vcp_kohm,ron_vcn_kohm,vov_nmos_v,vov_pmos_v" ss_cold \
	  "signoff sim benches/blocks/blocks.toml track_ron --corner ss_cold" > $(BUILD)/track_ss_cold.csv
	mv $(BUILD)/track_ss_cold.csv runs/track_ss_cold.csv

# BLOCK BENCHES
# make block BENCH=track_ron CORNER=ss_cold
block: rtl layout
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)
