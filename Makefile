PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/regulator.toml
VALUES ?= build/signoff
PYTHON_EXE ?= python3
CROSSINGS := build/crossings
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_BENCHES := startup loop_standby regulation loop_active handover divider mode powerup wake
CURVES := build/curves
CURVES_CONFIG := benches/curves.toml
CURVES_BENCHES := loop_standby loop_active psrr handover wake powerup limit curve_load curve_line curve_trim curve_noise
PLOT_VENV := build/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python

.PHONY: all netlists layout model pictures test test-tcl signoff cycle crossings crossings-doc curves curves-yield datasheet clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

model: build/model/tnr_standby.osdi

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl tcl/layout.tcl tcl/current_table.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

.SECONDARY: $(DRAWN:%=build/layout/%.png)

pictures: $(DRAWN:%=doc/%_layout.png)

build/layout/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/%_layout.png: build/layout/%.png
	cp $< $@

test: test-tcl signoff

test-tcl:
	tclsh tests/all.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs even when one fails, and the target fails after
signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the deck describes each level it measured in its own log
cycle: netlists layout
	signoff sim $(CONFIG) cycle --corner tt --out build/cycle
	@grep -E '^(standby|active|reference|worst) [^=]*:|^error_mv = ' build/cycle/spec/cycle/tt/run.log

# signoff sim also fails on a missed limit, which is a result here, so the
# table decides: it fails only where a bench gave no value
crossings: netlists
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 2 --out $(CROSSINGS)/runs > $(CROSSINGS)/sim.log 2>&1 || true
	tclsh tcl/crossings.tcl $(CROSSINGS_CONFIG) $(CROSSINGS)/runs/spec/values.csv $(CROSSINGS) $(CONFIG) signoff/regulator.limits.toml \
		|| { grep -E 'not measured|error|Error' $(CROSSINGS)/sim.log; exit 1; }

# the electrical characteristics of doc/datasheet.rst, from the values of a signoff run
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the name of the run that wrote VALUES"; exit 1; }
	tclsh tcl/datasheet.tcl "$(RUN)" doc/electrical.rst $(foreach name,regulator $(DRAWN),$(name)=$(VALUES)/$(name)/spec/values.csv)

crossings-doc:
	tclsh tcl/crossings.tcl --document doc/crossings.rst $(CROSSINGS)/results.rst

$(PLOT_VENV)/matplotlib.installed:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib==3.11.2
	touch $@

# as with the crossings, the script decides: it fails on any run that gave
# no value or no curve, and signoff sim's log says why
curves: netlists layout $(PLOT_VENV)/matplotlib.installed
	rm -rf $(CURVES)
	mkdir -p $(CURVES)
	signoff sim $(CURVES_CONFIG) $(CURVES_BENCHES) -j 2 --out $(CURVES)/runs > $(CURVES)/sim.log 2>&1 || true
	$(PLOT_PYTHON) doc/curves.py runs $(CURVES)/runs doc \
		|| { grep -E 'not measured|Error' $(CURVES)/sim.log; exit 1; }

# the log of the model bench, whose samples print their trimmed error
curves-yield: $(PLOT_VENV)/matplotlib.installed
	@test -n "$(YIELD_LOG)" || { echo "curves-yield: set YIELD_LOG to the model bench's run.log"; exit 1; }
	$(PLOT_PYTHON) doc/curves.py yield $(YIELD_LOG) doc

clean:
	rm -rf build
