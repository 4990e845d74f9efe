# Siaquad build, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

DIVIDER_V := build/digital/fout_divider.v
DIVIDER_SPICE := build/digital/fout_divider.spice
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all build divider dac-array layout layout-png test signoff check osc bench crossings clean

all: build

build: divider dac-array layout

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

# DAC unit array layout. Magic exits 0 after a script error, so the GDS is
# removed first and must be there afterwards.
LAYOUT_GDS := build/layout/dac_array.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl < /dev/null > build/layout/dac_array.log 2>&1
	@test -s $(LAYOUT_GDS) || { tail -20 build/layout/dac_array.log; exit 1; }
	@sed -n '/^dac_array:/,/Generating/{/Generating/!p}' build/layout/dac_array.log

# picture of the array for the docs, committed with its script
layout-png: layout
	klayout -zz -r doc/dac_array_layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/dac_array_layout.png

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

clean:
	rm -rf build
