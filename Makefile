PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/regulator.toml

.PHONY: all netlists test test-tcl signoff cycle clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

test: test-tcl signoff

test-tcl:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

cycle: netlists
	signoff sim $(CONFIG) cycle --corner tt

clean:
	rm -rf build
