PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/regulator.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.SECONDARY: build/layout/tnr_standby_ota.png
.PHONY: all netlists layout pictures test test-tcl signoff cycle clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

layout: build/layout/tnr_standby_ota.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@

pictures: doc/tnr_standby_ota_layout.png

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
