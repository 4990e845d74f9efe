# Siaquad build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

DIVIDER_V := build/digital/fout_divider.v
DIVIDER_SPICE := build/digital/fout_divider.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build divider dac-array test signoff check osc bench clean

all: build

build: divider dac-array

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

clean:
	rm -rf build
