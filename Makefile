# lissomdrive: build the driver cells from source and sign them off.
#   make run    netlists and layouts from source, then `signoff run signoff/channel.toml`
#   make test   everything CI checks
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := ld_hv_inverter ld_rc_shifter ld_ls5 ld_driver
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(CELLS:%=build/%.gds)

.PHONY: all netlists layout run test unit clean sizing-data check-shooting
all: netlists layout

netlists: $(NETLISTS)
layout: $(LAYOUTS)

# xschem netlists each schematic as a subcircuit (scripts/netlist.sh)
build/%.spice: xschem/%.sch scripts/netlist.sh doc/cells.md $(wildcard xschem/*.sym)
	@mkdir -p build
	bash scripts/netlist.sh $*
# ld_driver's netlist carries its parts' subcircuits
build/ld_driver.spice: xschem/ld_ls5.sch xschem/ld_rc_shifter.sch xschem/ld_hv_inverter.sch

# Magic draws each cell from design/sizes.tcl (scripts/layout.sh); ld_driver reads its parts' .mag
build/%.gds: layout/%.tcl layout/common.tcl design/sizes.tcl scripts/layout.sh
	@mkdir -p build
	bash scripts/layout.sh $*
build/ld_driver.gds: build/ld_hv_inverter.gds build/ld_rc_shifter.gds build/ld_ls5.gds

run: all
	signoff run signoff/channel.toml

unit:
	bash tests/run.sh

# CI: unit tests, the build, the whole sign-off (exit 1 on SIGNOFF FAIL, 2 on ERROR), then
# the open list
test: unit all check-shooting
	signoff run signoff/channel.toml
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# driver_drive's shooting against a plain 40-cycle transient, extracted ld_driver, tt 27 degC
check-shooting: all
	signoff sim signoff/channel.toml driver_drive --corner tt --at temp=27 --at fus=12e6 --out build/check/drive
	signoff sim signoff/channel.toml driver_plain --corner tt --at temp=27 --at fus=12e6 --out build/check/plain
	bash scripts/compare_shooting.sh build/check/drive/spec/driver_drive/*/run.log \
	    build/check/plain/spec/driver_plain/*/run.log

# ngspice device figures behind the hand sizing (doc/driver.md), tt at 27 degC
sizing-data:
	@mkdir -p build/sizing
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/sizing/models.sp
	cp benches/sizing/device_data.sp build/sizing/
	cd build/sizing && ngspice -b device_data.sp 2>&1 | grep -E '^[a-z0-9_]+ = '

clean:
	rm -rf build
