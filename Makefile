# morbuck build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist logic layout flow converter signoff crossings model-curves plots test clean
all: netlist logic layout

# netlist each leaf cell
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/netlist && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# width_select for the whole-circuit benches (d_cosim with Icarus)
logic: build/width_select.vvp

build/width_select.vvp: rtl/width_select.sv rtl/width_select_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# drawn power segment
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/power_segment.gds build/layout/power_segment_merged.spice

build/layout/power_segment.gds: layout/power_segment.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/power_segment.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no layout, see build/layout/power_segment.log"; exit 1; }

# Magic's extraction has one transistor a finger; the simulated netlist joins the fingers of each
# block into one device, which keeps the whole-circuit runs near the schematic's cost.
build/layout/power_segment_merged.spice: build/layout/power_segment.gds tools/fingers.tcl tools/merge_fingers.tcl
	signoff extract layout/extract.toml power_segment
	tclsh tools/merge_fingers.tcl build/extracted/power_segment.spice $@

# width logic through the stock OpenROAD flow, outside signoff
flow:
	tclsh flow/logic_flow.tcl build/flow

# converter bench at typical
converter: all
	signoff sim signoff/morbuck.toml converter --corner tt

# every check of the configuration
signoff: all
	signoff run signoff/morbuck.toml

# block testbenches at the crossing corners, outside CI
crossings: all
	tclsh benches/blocks/crossings.tcl

# model records over load and start-up, with the parameters of the model bench's last run
MODEL_PARAMS ?= build/signoff/morbuck/spec/model
model-curves:
	tclsh model/curves.tcl $(MODEL_PARAMS) build/model-curves

# datasheet plots from a sign-off run and the model records
SIGNOFF_RUN ?= build/signoff/morbuck/spec
plots: model-curves
	tclsh doc/plots/plots.tcl $(SIGNOFF_RUN) build/model-curves doc

# project tests
test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
