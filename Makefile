# lissomdrive: build the driver cells from source, size them and sign them off.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := ld_hv_inverter ld_rc_shifter ld_ls5 ld_driver
TOPS := ld_logic ld_channel
NETLISTS := $(CELLS:%=build/%.spice) $(TOPS:%=build/%.spice)
LAYOUTS := $(CELLS:%=build/%.gds)
LISSOMDRIVE := bin/lissomdrive
JOBS ?= $(shell nproc)

.PHONY: all netlists layout run signoff test unit clean check-shooting check-phase check-generated devices reference predict compare size schematic
all: netlists layout build/sizes.spice

netlists: $(NETLISTS)
layout: $(LAYOUTS)

# xschem netlists each schematic as a subcircuit (scripts/netlist.sh)
build/%.spice: xschem/%.sch scripts/netlist.sh doc/cells.md $(wildcard xschem/*.sym)
	@mkdir -p build
	bash scripts/netlist.sh $*
# ld_driver's netlist carries its parts' subcircuits
build/ld_driver.spice: xschem/ld_ls5.sch xschem/ld_rc_shifter.sch xschem/ld_hv_inverter.sch
build/ld_channel.spice: xschem/ld_logic.sch xschem/ld_driver.sch xschem/ld_ls5.sch xschem/ld_rc_shifter.sch \
    xschem/ld_hv_inverter.sch

# Magic draws each cell from design/sizes.tcl (scripts/layout.sh); ld_driver reads its parts' .mag
build/%.gds: layout/%.tcl layout/common.tcl design/sizes.tcl scripts/layout.sh
	@mkdir -p build
	bash scripts/layout.sh $*
build/ld_driver.gds: build/ld_hv_inverter.gds build/ld_rc_shifter.gds build/ld_ls5.gds

# the benches' tau_max (signoff/channel.toml's [spice] include)
build/sizes.spice: design/sizes.tcl scripts/sizes_spice.tcl
	@mkdir -p build
	tclsh scripts/sizes_spice.tcl design/sizes.tcl $@

run: all signoff

# The commit goes beside the report, so that `lissomdrive compare` can name the run. It is
# read before the run, since signoff empties its folder first.
signoff: all
	git describe --always --dirty --abbrev=7 > build/commit.txt
	signoff run signoff/channel.toml
	mv build/commit.txt build/signoff/channel/commit.txt

# The device tables are built once here and shared by the tcltests, check-generated's search,
# reference and compare. predict.test builds its own where it tests the rebuild.
unit: build/ld_ls5.spice devices
	bash tests/run.sh $(JOBS)
	bash tests/phase_check.sh
	bash tests/longform.sh
	bash tests/ci_run.sh
	bash tests/runners.sh
	tclsh tests/tcl/all.tcl $(JOBS)

# CI: unit tests, the build, the whole sign-off (exit 1 on SIGNOFF FAIL, 2 on ERROR), the
# tool's reference and its comparison with the sign-off's figures, then the open list.
# compare writes into build/compare/ here; `make compare` writes the committed copies.
test: unit check-generated all check-shooting check-phase signoff
	$(LISSOMDRIVE) reference -j $(JOBS)
	$(LISSOMDRIVE) compare -j $(JOBS) --strict --doc build/compare/sizing.md \
	    --calibration build/compare/calibration.tcl
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# driver_drive's shooting against a plain 40-cycle transient, extracted ld_driver, tt 27 degC
check-shooting: all
	signoff sim signoff/channel.toml driver_drive --corner tt --at temp=27 --at fus=12e6 --out build/check/drive
	signoff sim signoff/channel.toml driver_plain --corner tt --at temp=27 --at fus=12e6 --out build/check/plain
	bash scripts/compare_shooting.sh build/check/drive/spec/driver_drive/*/run.log \
	    build/check/plain/spec/driver_plain/*/run.log

# the phase bench's DFT against phase_cross's crossing times, ld_channel's schematic, tt 27 degC
check-phase: all
	signoff sim signoff/channel.toml phase --corner tt --at temp=27 --at fus=12e6 --schematic --samples 0 \
	    --out build/check/phase
	signoff sim signoff/channel.toml phase_cross --corner tt --at temp=27 --at fus=12e6 --schematic \
	    --samples 0 --out build/check/phase_cross
	bash scripts/compare_phase.sh build/check/phase/spec/phase/*/run.log \
	    build/check/phase_cross/spec/phase_cross/*/run.log

# design/sizes.tcl and the schematics regenerated from design/sizes.tcl's first line, the
# committed calibration and area table; any difference fails, as must the planted patches
check-generated: build/ld_ls5.spice
	bash scripts/check_generated.sh regenerate build/generated $(JOBS)
	bash scripts/check_generated.sh compare build/generated
	bash tests/generated.sh build/generated

# the sizing tool (doc/sizing.md)
size: build/ld_ls5.spice
	$(LISSOMDRIVE) size -j $(JOBS) --sweep

schematic:
	$(LISSOMDRIVE) schematic

devices: build/ld_ls5.spice
	$(LISSOMDRIVE) devices -j $(JOBS)

reference: build/ld_ls5.spice
	$(LISSOMDRIVE) reference -j $(JOBS)

predict: build/ld_ls5.spice
	$(LISSOMDRIVE) predict -j $(JOBS)

# after `make run`: the comparison table of doc/sizing.md and design/calibration.tcl
compare: build/ld_ls5.spice
	$(LISSOMDRIVE) compare -j $(JOBS)

# design/area.tcl: the cells as Magic draws them over the search's sizes, fitted
.PHONY: area
area:
	bash scripts/area_table.sh $(JOBS)

clean:
	rm -rf build

# Each changed bench against its long form (signoff/longform.toml, doc/channel.md) at tt
# 27 degC, ss -20 degC and ff 85 degC (architecture section 4). Outside CI. A long run is
# kept while its deck, the configuration and the design's sources are the same.
.PHONY: longform
longform: all
	bash scripts/longform.sh long build/longform/long $(JOBS)
	bash scripts/longform.sh short build/longform/short $(JOBS)
	python3 scripts/compare_longform.py build/longform/long build/longform/short
