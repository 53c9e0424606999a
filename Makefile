PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/regulator.toml

.PHONY: all netlists layout pictures test test-tcl signoff cycle clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/tnr_divider.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

.SECONDARY: build/layout/tnr_divider.png

pictures: doc/tnr_divider_layout.png

build/layout/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/%_layout.png: build/layout/%.png
	cp $< $@

test: test-tcl signoff

test-tcl:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

cycle: netlists
	signoff sim $(CONFIG) cycle --corner tt

clean:
	rm -rf build
