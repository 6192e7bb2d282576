# ----------------------------------------------------------------------------
# Makefile    Build, test and sign off the GUMS library
# ----------------------------------------------------------------------------

# Cells that are drawn, and those of them that are characterised
DRAWN   := gums_dffr_1 gums_wddlff_1
CELLS   := gums_dffr_1
KIT     := sky130_fd_sc_hd__dfrtp_1
CORNERS := tt_025C_1v80 ss_100C_1v60
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SOURCES := $(foreach part,rules sizing netlist devices tracks layout dff wddlff cdl,gums/$(part).tcl) \
                  scripts/build_cell.tcl

GDS       := $(DRAWN:%=build/gds/%.gds)
LEF       := $(DRAWN:%=build/lef/%.lef)
CDL       := $(DRAWN:%=build/cdl/%.cdl)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
CHARACTERISED := $(CELLS:%=build/extracted/%.spice)
KIT_NET   := $(KIT:%=build/extracted/%.spice)
LIB       := $(CORNERS:%=build/lib/gums__%.lib)
TYPICAL   := build/lib/gums__tt_025C_1v80.lib
VERILOG   := $(CELLS:%=build/verilog/%.v)
BENCHES   := $(CELLS:gums_%=build/bench/tcq_%.csv)
SHEETS    := $(CELLS:%=build/datasheets/%.md)

.PHONY: all views check test signoff clean
.DELETE_ON_ERROR:
.SECONDARY: $(BENCHES)

all: $(GDS) $(LEF) $(CDL) $(EXTRACTED) $(KIT_NET) $(LIB) $(VERILOG) $(SHEETS)

# ----------------------------------------------------------------------------
# Layout and schematic
# ----------------------------------------------------------------------------

# One Magic run a cell, in a folder of its own
build/gds/%.gds build/lef/%.lef build/mag/%.mag: $(LAYOUT_SOURCES)
	@mkdir -p build/work/$* build/gds build/lef build/mag
	cd build/work/$* && GUMS_CELL=$* GUMS_OUT=. $(MAGIC) $(CURDIR)/scripts/build_cell.tcl > build.log 2>&1 \
	  || { grep "^gums:" build.log || tail -20 build.log; exit 1; }
	@grep "^gums:" build/work/$*/build.log
	cp build/work/$*/$*.gds build/gds/
	cp build/work/$*/$*.lef build/lef/
	cp build/work/$*/$*.mag build/mag/

build/cdl/%.cdl: gums/netlist.tcl gums/sizing.tcl gums/devices.tcl gums/cdl.tcl scripts/write_cdl.tcl
	tclsh scripts/write_cdl.tcl build/cdl $*

# ----------------------------------------------------------------------------
# Extraction, characterisation and models
# ----------------------------------------------------------------------------

# The sign-off's own extraction, which reads the committed CDL as the
# schematic, so `make views` must follow a change of the device table.
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract signoff/gums.toml $*

$(KIT_NET):
	signoff extract signoff/gums.toml $(KIT)

$(LIB) &: $(CHARACTERISED) $(CELLS:%=lef/%.lef) $(wildcard char/*.tcl) gums/spice.tcl
	tclsh char/char.tcl -netlists build/extracted -lef lef -out build/lib -work build/char $(CELLS)

build/verilog/%.v: $(TYPICAL) scripts/write_verilog.tcl gums/liberty.tcl
	tclsh scripts/write_verilog.tcl $(TYPICAL) build/verilog $*

# ----------------------------------------------------------------------------
# Benches and datasheets
# ----------------------------------------------------------------------------

build/bench/tcq_%.csv: build/extracted/gums_%.spice $(KIT_NET) $(wildcard benches/*.tcl) gums/spice.tcl signoff/gums.toml
	@mkdir -p build/bench
	signoff sim signoff/gums.toml tcq_$* > build/bench/tcq_$*.txt
	cp build/signoff/gums.sim.tcq_$*/spec/values.csv $@

build/datasheets/gums_%.md: $(LIB) build/bench/tcq_%.csv lef/gums_%.lef scripts/write_datasheet.tcl gums/liberty.tcl
	tclsh scripts/write_datasheet.tcl -typical $(TYPICAL) -slow build/lib/gums__ss_100C_1v60.lib \
	    -bench build/bench/tcq_$*.csv -lef lef/gums_$*.lef -out build/datasheets gums_$*

# ----------------------------------------------------------------------------
# Committed views, renewed on request; signoff compares them with build/
# ----------------------------------------------------------------------------

views: all
	@mkdir -p lib verilog doc/datasheets
	cp $(CDL) cdl/
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/
	cp $(SHEETS) doc/datasheets/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: test signoff

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/gums.toml

clean:
	rm -rf build
