# Siaquad build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

DIVIDER_V := build/digital/fout_divider.v
DIVIDER_SPICE := build/digital/fout_divider.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build divider dac-array layout layout-png model test signoff check osc bench crossings clean \
	logic flow phase-noise trim model-bench model-sweep model-spectrum model-range model-compare offset plots plot-waveforms plot-spectrum plot-settling plot-frequency plot-dnl

all: build

build: divider dac-array layout model

# Verilog-A model, compiled for ngspice
MODEL_OSDI := build/model/siaquad.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/siaquad.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# divider: synthesis and its netlist of kit cells
divider: $(DIVIDER_SPICE)

$(DIVIDER_V): rtl/fout_divider.sv scripts/synth_divider.tcl
	@mkdir -p $(dir $@)
	yosys -q -c scripts/synth_divider.tcl -l build/digital/synth_divider.log

$(DIVIDER_SPICE): $(DIVIDER_V) scripts/divider_spice.tcl
	tclsh scripts/divider_spice.tcl $(DIVIDER_V) $@

# the DAC unit array is typed out by its script; the committed copy must match
dac-array:
	@mkdir -p build/cells
	tclsh cells/dac_array.tcl > build/cells/dac_array.spice
	cmp build/cells/dac_array.spice cells/dac_array.spice

# Drawn cells: the DAC unit array and the VDDDA. Magic exits 0 after a script
# error, so each GDS is removed first and must be there afterwards.
LAYOUT_CELLS := dac_array vddda
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done
	@sed -n '/^dac_array:/,/Generating/{/Generating/!p}' build/layout/dac_array.log
	@grep '^vddda:' build/layout/vddda.log

# pictures of the drawn cells for the docs, committed with their script
layout-png: layout
	for cell in $(LAYOUT_CELLS); do \
		klayout -zz -r doc/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

test:
	tclsh tests/all.tcl

signoff: build
	tclsh scripts/signoff_all.tcl $(SIGNOFF_CONFIGS)

check: test signoff

# one bench at one corner while designing: make bench BENCH=osc CORNER=tt
bench: build
	signoff sim signoff/siaquad.toml $(BENCH) --corner $(CORNER)

osc: build
	signoff sim signoff/siaquad.toml osc --corner tt

# block benches at the crossings, outside CI, into build/crossings.rst:
# make crossings JOBS=8, or a part with CROSSINGS=ss_hot,ff_cold BENCHES=ends
JOBS ?= $(shell nproc)
CROSSINGS ?= all
BENCHES ?= ends,osc,stability,dac,comparator,idd
crossings: build
	tclsh scripts/crossings.tcl -jobs $(JOBS) -crossings $(CROSSINGS) -benches $(BENCHES)

# divider benches by hand
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh benches/logic.tcl

flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=build/flow tclsh benches/flow.tcl

# phase-noise estimate of the opened loop at one corner: make phase-noise CORNER=slow
phase-noise: build
	signoff sim signoff/siaquad.toml phase_noise --corner $(CORNER)

# production trim and the model's check at one corner: make trim CORNER=slow
trim: build
	signoff sim signoff/siaquad.toml trim --corner $(CORNER)

model-bench: build
	signoff sim signoff/siaquad.toml model --corner $(CORNER)

# the model over all 64 codes at every bank setting in both ranges at the CI corners,
# and a long record for the spectrum, into build/model (outside CI). Each corner has
# its own run folder, because signoff empties a folder before it runs.
MODEL_RUNS := build/model/model_runs.toml
$(MODEL_RUNS): signoff/siaquad.toml scripts/model_config.tcl
	tclsh scripts/model_config.tcl

model-sweep: build $(MODEL_RUNS)
	for corner in tt slow fast; do \
		signoff sim $(MODEL_RUNS) sweep --corner $$corner --out build/model/sweep_run_$$corner || exit 1; \
	done

model-spectrum: build $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS) spectrum --corner $(CORNER)

# the model's frequencies at codes 0 and 63 against the range rows; fails outside them
model-range: build $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS) range --corner $(CORNER)

# the model against transistor runs at other codes, the outer bank settings and the
# 1.00 MHz range, into build/model/compare_CORNER.txt
model-compare: build $(MODEL_RUNS)
	signoff sim $(MODEL_RUNS) compare --corner $(CORNER)

# OTA2's input and the offsets behind it at the DC operating point, 30 mismatch
# seeds at tt, outside CI. signoff sim gives no note for an operating point that
# ngspice found only by its transient fallback, so the logs are searched for one.
OFFSET_RUNS := build/offset/siaquad_offset.toml
OFFSET_LOGS := build/signoff/siaquad_offset.sim.offset/spec/offset/tt_sample_*/run.log
$(OFFSET_RUNS): signoff/siaquad.toml scripts/model_config.tcl
	tclsh scripts/model_config.tcl offset

offset: build $(OFFSET_RUNS)
	signoff sim $(OFFSET_RUNS) offset --corner tt --samples 30; status=$$?; \
	if grep -l "Transient op" $(OFFSET_LOGS); then exit 1; fi; exit $$status

# datasheet plots from recorded runs; each label names the source and the run
PLOTS := tclsh doc/plots/plots.tcl
PLOTS_DIR ?= doc
OSC_RECORD ?= build/signoff/siaquad/spec/osc/tt/osc.txt
OSC_LABEL ?= osc bench at tt, code 32, extracted VDDDA and DAC array
TRIM_DIR ?= build/signoff/siaquad/spec/trim/tt
TRIM_RECORDS ?= $(TRIM_DIR)/kept.txt $(TRIM_DIR)/kept_1m.txt
TRIM_LABEL ?= trim bench at tt, kept code in each range, extracted VDDDA and DAC array
SPECTRUM_RECORD ?= $(TRIM_RECORDS)
SPECTRUM_START ?= 20e-6 30e-6
SPECTRUM_CYCLES ?= 16
SPECTRUM_LABEL ?= $(TRIM_LABEL)
SETTLING_RECORD ?= $(TRIM_RECORDS)
SETTLING_FROM ?= 20e-6 30e-6
SETTLING_LABEL ?= $(TRIM_LABEL)
SWEEP_DIR ?= build/model
SWEEP_LABEL ?= model code sweep at every bank setting, tt, slow and fast
DAC_TABLES ?= $(wildcard build/signoff/dac_array/spec/dac/tt*/dac_i1.txt)
DAC_LABEL ?= dac bench at tt, mismatch samples, extracted DAC array

plots: plot-waveforms plot-spectrum plot-settling plot-frequency plot-dnl

plot-waveforms:
	$(PLOTS) waveforms -input $(OSC_RECORD) -label "$(OSC_LABEL)" -output $(PLOTS_DIR)/waveforms.png

# The trim bench's kept records after settling, one panel a range. A record of
# `signoff sim` is named with TRIM_DIR=build/signoff/siaquad.sim.trim/spec/trim/tt.
plot-spectrum:
	$(PLOTS) spectrum -input "$(SPECTRUM_RECORD)" -start "$(SPECTRUM_START)" -cycles $(SPECTRUM_CYCLES) \
		-label "$(SPECTRUM_LABEL)" -output $(PLOTS_DIR)/spectrum.png

plot-settling:
	$(PLOTS) settling -input "$(SETTLING_RECORD)" -settled "$(SETTLING_FROM)" \
		-label "$(SETTLING_LABEL)" -output $(PLOTS_DIR)/settling.png

plot-frequency:
	$(PLOTS) frequency -input $(SWEEP_DIR) -label "$(SWEEP_LABEL)" -output $(PLOTS_DIR)/frequency_code.png

plot-dnl:
	$(PLOTS) dnl -input "$(DAC_TABLES)" -label "$(DAC_LABEL)" -output $(PLOTS_DIR)/dac_dnl.png

clean:
	rm -rf build
