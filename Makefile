# gangmargin build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

CELLS := hbt_array res_array bgr_core rset_array bias_dist bgr_top
LAYOUT_CELLS := hbt_array res_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(LAYOUT_CELLS:%=build/gds/%.gds)

APT_PACKAGES := tcl8.6 patch make rsync diffutils python3-venv
TOOLS := klayout xschem magic netgen ngspice signoff

PYTHON_EXE ?= /opt/eda/bin/python3

# Run recipes in bash, whose pipefail lets a pipe fail where its first command does
SHELL := /bin/bash

# Input files of the distributor, which the tool sizes and reads as it does the core
DIST_SIZES := design/bias_dist.sizes.tcl
DIST := -spec design/bias_dist.spec.tcl -topology design/bias_dist.topology.tcl
TOP_TOPOLOGY := design/bgr_top.topology.tcl

.PHONY: all netlists layouts rules characterise margins models shuffles stability benches size size-check reports schematics install test signoff clean \
	cace-files cace-install cace cace-check

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Regenerate the generated schematics from the sizes
schematics:
	tclsh gangmargin/bin/gangmargin write-schematic
	tclsh gangmargin/bin/gangmargin write-schematic -sizes $(DIST_SIZES) $(DIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	@mkdir -p $(@D)
	sh xschem/netlist.sh $< $(@D)

build/netlist/bgr_core.spice: xschem/hbt_array.sch xschem/hbt_array.sym xschem/res_array.sch xschem/res_array.sym
build/netlist/bias_dist.spice: xschem/rset_array.sch xschem/rset_array.sym
build/netlist/bgr_top.spice: xschem/bgr_core.sch xschem/bgr_core.sym xschem/bias_dist.sch xschem/bias_dist.sym \
	xschem/hbt_array.sch xschem/hbt_array.sym xschem/res_array.sch xschem/res_array.sym xschem/rset_array.sch xschem/rset_array.sym

build/gds/hbt_array.gds: layout/hbt_array.py layout/drawing.py layout/netlist.py build/netlist/hbt_array.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd netlist=build/netlist/hbt_array.spice -rd gds=$@

build/gds/res_array.gds: layout/res_array.py layout/drawing.py layout/netlist.py build/netlist/res_array.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd netlist=build/netlist/res_array.spice -rd gds=$@

# Install missing Debian packages, and stop where an EDA tool of the image is missing
install:
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
		echo "installing $$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(KIT) || { echo "missing PDK: $(KIT)" >&2; exit 1; }
	@echo "install: packages and tools present"

# Run the project's own layout rules
rules: layouts
	$(PYTHON_EXE) rules/guard_ring.py build/gds/hbt_array.gds hbt_array
	$(PYTHON_EXE) rules/res_units.py build/gds/res_array.gds res_array design/sizes.tcl design/bgr.topology.tcl

# Characterise the extracted cells at every signoff corner, and the array's mismatch
characterise: all
	signoff sim signoff/bgr.toml hbt
	signoff sim signoff/bgr.toml hbt --corner tt --samples 300

# Measure the device models of both cells at every corner, each class once, for both sizers
MODELS := build/runs/models/models.tcl
models:
	tclsh gangmargin/bin/gangmargin models -cells "design/bgr.spec.tcl design/bgr.topology.tcl design/bias_dist.spec.tcl \
		design/bias_dist.topology.tcl" -out $(dir $(MODELS))

# Size the core from design/bgr.spec.tcl and the distributor from design/bias_dist.spec.tcl, writing the sizes
# files and the schematics
size: models
	tclsh gangmargin/bin/gangmargin size -models $(MODELS)
	tclsh gangmargin/bin/gangmargin size -sizes $(DIST_SIZES) $(DIST) -out build/runs/size-dist -models $(MODELS)

# Size both cells into a scratch copy and fail unless the committed sizes and schematics are what the sizer writes.
# The core's check reads the ops of bgr_top's margins run, which holds the same core at the same corners, and
# both sizers read the device models of one run.
SIZE_DIR := build/size
SIZE_DIST_DIR := build/size-dist
size-check: margins models
	rm -rf $(SIZE_DIR) $(SIZE_DIST_DIR)
	mkdir -p $(SIZE_DIR)/xschem $(SIZE_DIST_DIR)/xschem
	cp xschem/*.sch xschem/*.sym xschem/netlist.sh $(SIZE_DIR)/xschem/
	cp xschem/*.sch xschem/*.sym xschem/netlist.sh $(SIZE_DIST_DIR)/xschem/
	@# Size both cells at once, because each spends a minute or more in Tcl alone while the other's runs can use the
	@# cores. Each line of output is marked with its cell.
	set -o pipefail; \
	{ tclsh gangmargin/bin/gangmargin size -sizes $(SIZE_DIR)/sizes.tcl -schematics $(SIZE_DIR)/xschem -out $(SIZE_DIR)/run \
		-top $(TOP_TOPOLOGY) -ops $(MARGINS_RUN) -models $(MODELS) $(if $(SAMPLES),-samples $(SAMPLES)) 2>&1 | sed -u 's/^/bgr_core: /'; } & core=$$!; \
	{ tclsh gangmargin/bin/gangmargin size $(DIST) -sizes $(SIZE_DIST_DIR)/bias_dist.sizes.tcl -schematics $(SIZE_DIST_DIR)/xschem \
		-out $(SIZE_DIST_DIR)/run -models $(MODELS) 2>&1 | sed -u 's/^/bias_dist: /'; } & dist=$$!; \
	status=0; wait $$core || status=1; wait $$dist || status=1; exit $$status
	@for file in design/sizes.tcl:$(SIZE_DIR)/sizes.tcl xschem/hbt_array.sch:$(SIZE_DIR)/xschem/hbt_array.sch \
		xschem/res_array.sch:$(SIZE_DIR)/xschem/res_array.sch xschem/bgr_core.sch:$(SIZE_DIR)/xschem/bgr_core.sch \
		$(DIST_SIZES):$(SIZE_DIST_DIR)/bias_dist.sizes.tcl xschem/rset_array.sch:$(SIZE_DIST_DIR)/xschem/rset_array.sch \
		xschem/bias_dist.sch:$(SIZE_DIST_DIR)/xschem/bias_dist.sch; do \
		committed=$${file%%:*}; written=$${file#*:}; \
		cmp -s $$committed $$written || { echo "size-check: $$committed is not what gangmargin size writes ($$written); run make size" >&2; exit 1; }; \
	done
	@echo "size-check: the committed sizes and schematics are what the sizer writes"

# Write doc/reports/size.md, sizing.md and dist_size.md from a size-check run that also reads a 40-sample mismatch run of the
# committed schematic, and the margins of bgr_top at both ends of the consumers' rail, both in one run of each corner
MISMATCH_VALUES := build/signoff/bgr.sim.op/spec/values.csv
reports: build/netlist/bgr_top.spice
	signoff sim signoff/bgr.toml op --schematic --corner tt
	$(MAKE) size-check SAMPLES=$(MISMATCH_VALUES)
	cp $(SIZE_DIR)/run/size.md doc/reports/size.md
	cp $(SIZE_DIR)/run/sizing.md doc/reports/sizing.md
	cp $(SIZE_DIST_DIR)/run/size.md doc/reports/dist_size.md
	tclsh gangmargin/bin/gangmargin margins -topology $(TOP_TOPOLOGY) -rail "$(RAILS)" -out build/runs/margins-rails
	cp build/runs/margins-rails/rail-1v08/margins.md doc/reports/top_margins_1v08.md
	cp build/runs/margins-rails/rail-1v32/margins.md doc/reports/top_margins_1v32.md

# Read the margin of every device of the block at every corner of the tool's set, with the consumers on the low end
# of their rail, where every device keeps its least margin
MARGINS_RUN := build/runs/margins
RAILS := 1.08 1.32
margins: build/netlist/bgr_top.spice
	tclsh gangmargin/bin/gangmargin margins -topology $(TOP_TOPOLOGY) -out $(MARGINS_RUN)

# Run the block at every corner on both ends of the rail in its own device order and in five shuffles of it,
# outside CI, and write the report into doc/reports
shuffles: build/netlist/bgr_top.spice
	tclsh gangmargin/bin/gangmargin order -topology $(TOP_TOPOLOGY) -rail "$(RAILS)" -seeds "1 2 3 4 5" -out build/runs/shuffles
	cp build/runs/shuffles/order.md doc/reports/shuffles.md

# Run the benches on the schematic of bgr_top at the six signoff corners, the op and dist benches with their 40
# samples at tt
BENCHES := op tc psrr startup dist margin
benches: build/netlist/bgr_top.spice
	@for bench in $(BENCHES); do signoff sim signoff/bgr.toml $$bench --schematic || exit 1; done

# Read the loop's phase margin at the signoff corners for each CC candidate, and step the current into PB
CC_SIDES := 14 18 22 26 30 36 40 44 50
CD_SIDES := 8 10 12 14 16 18 22 26 30
stability: build/netlist/bgr_core.spice build/netlist/bias_dist.spice
	tclsh gangmargin/bin/gangmargin stability -cc "$(CC_SIDES)"
	tclsh gangmargin/bin/gangmargin stability -topology design/bias_dist.topology.tcl -cc "$(CD_SIDES)" -out build/runs/stability-dist

# Install CACE from PyPI into a venv of the project's, at the versions of cace/requirements.txt
CACE_VENV := build/cace-venv
CACE := $(CACE_VENV)/bin/cace
cace-install: $(CACE)
$(CACE): cace/requirements.txt
	rm -rf $(CACE_VENV)
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --disable-pip-version-check -r cace/requirements.txt
	touch $@

# Write the plain decks under benches/ and the CACE datasheet under cace/ from design/bgr.benches.tcl
cace-files:
	tclsh gangmargin/bin/gangmargin cace

# Run CACE on a datasheet into an empty runs folder, on the schematic. Exit 2 means only that a row
# missed its limit, which signoff judges, so it passes here; an error or a cancelled run fails.
CACE_HOME := $(CURDIR)/build/home
define run_cace
	rm -rf $(2)
	mkdir -p $(2) $(CACE_HOME)/.xschem
	HOME=$(CACE_HOME) $(CACE) $(1) --source schematic --run-path $(CURDIR)/$(2) --no-progress-bar $(3); \
	status=$$?; if [ $$status -ne 0 ] && [ $$status -ne 2 ]; then echo "cace: exit status $$status" >&2; exit 1; fi
endef

SIGNOFF_CACE_VALUES := build/signoff/bgr.sim.op+tc+psrr+startup+dist/spec/values.csv

# Short form for CI: the datasheet at tt, and its figures against signoff's on the same schematic. Signoff's figures
# come from a signoff sim at tt, or, where SIGNOFF_VALUES names the values.csv of a finished signoff run, from that
# run's figures at tt, which cace-compare refuses unless they were judged on the schematic. CI passes the values of
# its own signoff run, which runs every bench at tt already.
CACE_TT := build/cace/tt
SIGNOFF_VALUES :=
cace-check: $(CACE) build/netlist/bgr_top.spice
	@mkdir -p $(CACE_TT)
	@date +%s > $(CACE_TT)/start
	tclsh gangmargin/bin/gangmargin cace -corner tt -datasheet $(CACE_TT)/bgr_top.yaml -build $(CACE_TT)
	$(call run_cace,$(CACE_TT)/bgr_top.yaml,$(CACE_TT)/runs,--no-plot)
	$(if $(SIGNOFF_VALUES),,signoff sim signoff/bgr.toml op tc psrr startup dist --schematic --corner tt)
	tclsh gangmargin/bin/gangmargin cace-compare -runs $(CACE_TT)/runs -values $(or $(SIGNOFF_VALUES),$(SIGNOFF_CACE_VALUES)) \
		-corner tt -out $(CACE_TT)/compare.md
	@echo "cace-check: took $$(( $$(date +%s) - $$(cat $(CACE_TT)/start) )) s"

# Whole datasheet at the six signoff corners, timed beside signoff sim on the same corners, with its summary in
# doc/reports/cace.md. Plots and runs stay under build/cace/all.
CACE_ALL := build/cace/all
cace: $(CACE) build/netlist/bgr_top.spice
	@mkdir -p $(CACE_ALL)
	@date +%s > $(CACE_ALL)/cace.start
	$(call run_cace,cace/bgr_top.yaml,$(CACE_ALL)/runs,)
	@date +%s > $(CACE_ALL)/cace.end
	signoff sim signoff/bgr.toml op tc psrr startup dist --schematic
	@date +%s > $(CACE_ALL)/signoff.end
	tclsh gangmargin/bin/gangmargin cace-compare -runs $(CACE_ALL)/runs -values $(SIGNOFF_CACE_VALUES) -out $(CACE_ALL)/compare.md
	tclsh gangmargin/bin/gangmargin cace-report -runs $(CACE_ALL)/runs -values $(SIGNOFF_CACE_VALUES) \
		-seconds "$$(( $$(cat $(CACE_ALL)/cace.end) - $$(cat $(CACE_ALL)/cace.start) )) $$(( $$(cat $(CACE_ALL)/signoff.end) - $$(cat $(CACE_ALL)/cace.end) ))" \
		-out doc/reports/cace.md

# Run each test file in a tclsh of its own, as many at a time as nproc gives cores, and end on the totals
test: install cace-install
	tclsh tests/all.tcl

signoff: install all rules
	signoff run signoff/bgr.toml

clean:
	rm -rf build
