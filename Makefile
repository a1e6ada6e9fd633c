# gangmargin build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
# Give xschem a home of its own, because it exits with no netlist where HOME has no .xschem folder
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc
# Keep xschem's undo buffer in memory, because many runs that start together can otherwise exit with no netlist
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1

CELLS := hbt_array
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts schematics test signoff clean

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Regenerate the generated schematics from the sizes
schematics:
	tclsh gangmargin/bin/gangmargin write-schematic

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) build/home/.xschem
	cd $(@D) && $(XSCHEM) -o $(CURDIR)/$(@D) --tcl '$(XSCHEM_TCL)' $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

build/gds/hbt_array.gds: layout/hbt_array.py build/netlist/hbt_array.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd netlist=build/netlist/hbt_array.spice -rd gds=$@

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/bgr.toml

clean:
	rm -rf build
