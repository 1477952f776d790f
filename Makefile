PYTHON ?= python3
# klayout.db comes with the EDA tools' own Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD  := build

.PHONY: all rtl layout extracted layout-plot common-mode test signoff check blocks convert logic flow model model-samples crossings stress mismatch agreement servo-full linearity linearity-table plots clean

all: rtl layout extracted

# CONTROLLER FOR D_COSIM
rtl: $(BUILD)/rtl/sar_ctrl_cosim.vvp

$(BUILD)/rtl/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^

# LEAF LAYOUTS
# Each script takes seconds at most, so every GDS is always written afresh.
LAYOUT_CELLS := sar_comparator sar_dac_array sar_sampler sar_dac_driver sar_vcm sar_buffers

layout: $(LAYOUT_CELLS:%=layout-%)

layout-%:
	$(KLAYOUT_PYTHON) layout/$*.py $(BUILD)/layout/$*.gds

# EXTRACTED NETLISTS
# The converter benches simulate each drawn MOS leaf from Magic's netlist with the parallel
# fingers of each device merged into one instance, which signoff matches to the schematic.
# The sampler's and the drivers' own benches load them with the extracted array.
MERGED_CELLS := sar_sampler sar_dac_driver sar_vcm sar_buffers

extracted: $(MERGED_CELLS:%=extracted-%) $(BUILD)/extracted/sar_dac_array.spice $(BUILD)/extracted/sar_comparator.spice

extracted-%: layout-%
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m brasar.merge_fingers $(BUILD)/extracted/$*.spice $(BUILD)/extracted/$*.merged.spice

$(BUILD)/extracted/sar_dac_array.spice: layout-sar_dac_array
	signoff extract signoff/sar_dac_array.toml sar_dac_array

# The vcm block's own bench loads the top plates with the comparator's inputs.
$(BUILD)/extracted/sar_comparator.spice: layout-sar_comparator
	signoff extract signoff/sar_comparator.toml sar_comparator

# The pictures in doc/ are committed; remake them after a layout change.
# The array's picture colours each unit by its bit.
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_comparator.gds doc/sar_comparator_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_sampler.gds doc/sar_sampler_layout.png 1000
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_dac_driver.gds doc/sar_dac_driver_layout.png 1000
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_vcm.gds doc/sar_vcm_layout.png
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/layout/sar_buffers.gds doc/sar_buffers_layout.png 400
	$(KLAYOUT_PYTHON) layout/plot_dac_array.py $(BUILD)/layout/sar_dac_array.gds doc/sar_dac_array_layout.png

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q

# Every core runs a bench, since the flow's two threads and the Icarus runs are short.
SIGNOFF_JOBS ?= $(shell nproc)

signoff: rtl layout extracted
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -v -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

check: test signoff

# BENCHES WHILE DESIGNING
convert: rtl layout extracted
	signoff sim signoff/brasar.toml convert --corner tt

# The self-checking bench on the ideal model, in Icarus.
logic:
	signoff sim signoff/brasar.toml logic --out $(BUILD)/sim/logic

BLOCK_BENCHES := comparator_speed dac_settling sampler_tracking vcm_tracking clock_gate

blocks: layout extracted
	signoff sim signoff/brasar.toml $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot

# CONTROLLER THROUGH THE OPENROAD FLOW
flow:
	signoff sim signoff/brasar.toml flow --out $(BUILD)/sim/flow

# The model bench once on nominal devices at each corner.
model: layout extracted
	signoff sim signoff/brasar.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(BUILD)/model

# RECORDED SWEEPS
# Neither runs in CI. Their figures are in the Crossings and Mismatch notes.
CROSSINGS := ss_cold,ff_hot_low_supply,ss_rc_low,ff_rc_high
CROSSING_BENCHES := $(BLOCK_BENCHES) comparator_offset
CPU_TIME := /usr/bin/time -f "%C: %U s user, %S s system"
SWEEP_JOBS ?= 2

# --samples 0 runs comparator_offset once on nominal devices instead of its row's 30 samples.
crossings: layout extracted
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(CPU_TIME) signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    -j $(SWEEP_JOBS) --out $(BUILD)/crossings/$$bench || status=1; \
	done; \
	$(PYTHON) -m brasar.sweep $(BUILD)/crossings/*/spec || status=1; \
	exit $$status

# The stress bench at the three corners and at fast devices, 85 C and the low supply.
stress: rtl layout extracted
	$(CPU_TIME) signoff sim benches/crossings.toml stress --corner tt,ss_cold,ff_hot,ff_hot_low_supply \
	  -j $(SWEEP_JOBS) --out $(BUILD)/stress

# The convert bench at the input common-mode extremes and +-90 %, where the comparator
# decides at its lowest and highest common mode, and at the crossing where the samplers
# leak most, for the input current; then the first conversion after a long reset there.
common-mode: rtl layout extracted
	status=0; \
	$(CPU_TIME) signoff sim benches/crossings.toml convert --corner ss_cold,ff_hot,ff_hot_low_supply \
	  --at vin_cm=0.7,0.8 --at vin_frac=-0.9,0.9 -j $(SWEEP_JOBS) --out $(BUILD)/crossings/common_mode || status=1; \
	$(CPU_TIME) signoff sim benches/crossings.toml reset_release --corner ss_cold,ff_hot,ff_hot_low_supply \
	  --at vin_cm=0.7,0.8 --at vin_frac=-0.9,0.9 -j $(SWEEP_JOBS) --out $(BUILD)/crossings/common_mode_reset || status=1; \
	exit $$status

mismatch: rtl layout extracted
	status=0; \
	$(CPU_TIME) signoff sim benches/mismatch.toml dac_mismatch \
	  -j $(SWEEP_JOBS) --out $(BUILD)/mismatch/dac_mismatch || status=1; \
	$(CPU_TIME) signoff sim benches/mismatch.toml convert --corner tt \
	  -j $(SWEEP_JOBS) --out $(BUILD)/mismatch/convert || status=1; \
	$(PYTHON) -m brasar.sweep $(BUILD)/mismatch/*/spec || status=1; \
	exit $$status

# The model rows' own 30 samples at each corner, as signoff run draws them.
model-samples: layout extracted
	$(CPU_TIME) signoff sim signoff/brasar.toml model --corner tt,ss_cold,ff_hot \
	  -j $(SWEEP_JOBS) --out $(BUILD)/model-samples

# The agreement bench at codes 128 and 896, where the model's gain is tried (benches/agreement.toml).
agreement: rtl layout extracted
	$(CPU_TIME) signoff sim benches/agreement.toml agreement_128 agreement_896 --corner tt,ss_cold,ff_hot \
	  -j $(SWEEP_JOBS) --out $(BUILD)/agreement

# SERVO OVER EVERY CODE
# The transistor servo over codes SERVO_FIRST to SERVO_LAST in SERVO_RANGES ngspice runs at
# once, then the model servo at N = 10 on the same codes (benches/servo.toml, not run by CI).
# SERVO_RELTOL and SERVO_SAVE are for the study of the simulator's noise near an edge.
SERVO_FIRST ?= 1
SERVO_LAST ?= 1023
SERVO_N ?= 6
SERVO_CORNER ?= tt
SERVO_RANGES ?= 8
SERVO_RELTOL ?=
SERVO_SAVE ?=
SERVO_OUT ?= $(BUILD)/servo-full

servo-full: rtl layout extracted
	$(CPU_TIME) signoff sim benches/servo.toml servo_full --corner $(SERVO_CORNER) \
	  -D first=$(SERVO_FIRST) -D last=$(SERVO_LAST) -D iterations=$(SERVO_N) -D ranges=$(SERVO_RANGES) \
	  -D "reltol=$(SERVO_RELTOL)" -D "save=$(SERVO_SAVE)" --out $(SERVO_OUT)

# SAMPLER LINEARITY
# The held sample of each frame's MSB trial under a coherent sine, LINEARITY_RECORDS giving the
# sine's periods in each record of LINEARITY_RUNS x LINEARITY_FRAMES frames (benches/linearity.toml).
# Each ngspice run has its own folder under LINEARITY_OUT, SWEEP_JOBS of them at once.
# linearity-table tabulates runs already made.
LINEARITY_CORNERS ?= tt,ss_cold,ff_hot
LINEARITY_RECORDS ?= 29,3
LINEARITY_RUNS ?= 4
LINEARITY_FRAMES ?= 16
LINEARITY_OUT ?= $(BUILD)/linearity
LINEARITY_ARGS = --corners $(LINEARITY_CORNERS) --records $(LINEARITY_RECORDS) --runs $(LINEARITY_RUNS) \
  --frames $(LINEARITY_FRAMES) --out $(LINEARITY_OUT)

linearity: rtl layout extracted
	$(PYTHON) -m brasar.linearity run $(LINEARITY_ARGS) --jobs $(SWEEP_JOBS)

linearity-table:
	$(PYTHON) -m brasar.linearity table $(LINEARITY_ARGS)

# DATASHEET PLOTS
# The runs behind the datasheet's curves, then the pictures in doc/ from them.
# The plots need matplotlib (pip install -e '.[plots]').
DATASHEET_RUNS := $(BUILD)/datasheet

plots: rtl layout extracted
	signoff sim signoff/brasar.toml power --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/power
	signoff sim signoff/brasar.toml powerdown --corner tt,ss_cold,ff_hot -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/powerdown
	signoff sim signoff/brasar.toml comparator_offset --corner tt -j $(SWEEP_JOBS) --out $(DATASHEET_RUNS)/offset
	signoff sim signoff/brasar.toml model --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/model
	$(PYTHON) -m brasar.plots --edges $(DATASHEET_RUNS)/model/spec/model/tt/edges.csv \
	  --offset $(DATASHEET_RUNS)/offset --power $(DATASHEET_RUNS)/power --out doc

clean:
	rm -rf $(BUILD)
