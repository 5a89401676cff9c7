# lissomdrive: build the driver cells from source and sign them off.
#   make run    netlists and layouts from source, then `signoff run signoff/channel.toml`
#   make test   everything CI checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := ld_hv_inverter ld_rc_shifter ld_ls5 ld_driver
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(CELLS:%=build/%.gds)

.PHONY: all netlists layout run test unit clean
all: netlists layout

netlists: $(NETLISTS)
layout: $(LAYOUTS)

# xschem netlists each schematic as a subcircuit (scripts/netlist.sh)
build/%.spice: xschem/%.sch scripts/netlist.sh $(wildcard xschem/*.sym)
	@mkdir -p build
	bash scripts/netlist.sh $*

# Magic draws each cell from design/sizes.tcl (scripts/layout.sh); ld_driver reads its parts' .mag
build/%.gds: layout/%.tcl layout/common.tcl design/sizes.tcl scripts/layout.sh
	@mkdir -p build
	bash scripts/layout.sh $*
build/ld_driver.gds: build/ld_hv_inverter.gds build/ld_rc_shifter.gds build/ld_ls5.gds

run: all
	signoff run signoff/channel.toml

unit:
	bash tests/run.sh

# CI: unit tests, the build, the whole sign-off; FAIL or ERROR fails, the open list is printed
test: unit all
	bash scripts/signoff_gate.sh signoff/channel.toml

clean:
	rm -rf build
