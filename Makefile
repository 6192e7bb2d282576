# ----------------------------------------------------------------------------
# Makefile    Build, test and sign off the GUMS library
# ----------------------------------------------------------------------------

CELLS   := gums_dffr_1
KIT     := sky130_fd_sc_hd__dfrtp_1
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard gums/*.tcl) scripts/build_cell.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
CDL := $(CELLS:%=build/cdl/%.cdl)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT:%=build/extracted/%.spice)

.PHONY: all views check test signoff clean
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(CDL) $(EXTRACTED) $(KIT_EXTRACTED)

# Layout, one Magic run a cell in a folder of its own
build/gds/%.gds build/lef/%.lef build/mag/%.mag: $(SOURCES)
	@mkdir -p build/work/$* build/gds build/lef build/mag
	cd build/work/$* && GUMS_CELL=$* GUMS_OUT=. $(MAGIC) $(CURDIR)/scripts/build_cell.tcl > build.log 2>&1 \
	  || { grep "^gums:" build.log || tail -20 build.log; exit 1; }
	@grep "^gums:" build/work/$*/build.log
	cp build/work/$*/$*.gds build/gds/
	cp build/work/$*/$*.lef build/lef/
	cp build/work/$*/$*.mag build/mag/

build/cdl/%.cdl: gums/netlist.tcl gums/sizing.tcl gums/devices.tcl gums/cdl.tcl scripts/write_cdl.tcl
	tclsh scripts/write_cdl.tcl build/cdl $*

# Netlists with parasitics, by the sign-off's own extraction, which reads the
# committed CDL as the schematic
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract signoff/gums.toml $*

$(KIT_EXTRACTED):
	signoff extract signoff/gums.toml $(KIT)

# Committed views, renewed on request; signoff compares them with build/
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/

check: test signoff

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/gums.toml

clean:
	rm -rf build
