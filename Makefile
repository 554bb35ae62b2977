PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota swap capbank bias buffer comparator tmdrv
NETLISTS := $(foreach cell,$(CELLS),build/xschem/$(cell).spice)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).sch)
PYTHON ?= python3

.PHONY: all netlists schematics logic setup test signoff clean
.SECONDEXPANSION:

all: netlists logic

schematics: $(SCHEMATICS)

netlists: $(NETLISTS)

cells/%.sch: cells/$$(*D)/$$(*F).py $(wildcard tools/*.py)
	$(PYTHON) $<

# Several xschem runs may start at once under make -j, so undo stays in memory.
build/xschem/%.spice: cells/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Each drawn cell has a Magic Tcl script beside its schematic that writes NAME.gds where it runs.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: cells/$$*/$$*.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@

# LOGIC
logic: build/logic/osc_counter build/logic/osc_counter_tb build/logic/osc_counter_reset_tb

build/logic/osc_counter: rtl/osc_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/osc_counter_tb: tb/osc_counter_tb.sv rtl/osc_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/osc_counter_reset_tb: tb/osc_counter_reset_tb.sv rtl/osc_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# SETUP AND CHECKS
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/kaupass.toml

clean:
	rm -rf build

# RUNS OUTSIDE CI
.PHONY: mode-change crossings
MODE_CORNERS := tt ss_cold ff_hot

mode-change: netlists logic
	for corner in $(MODE_CORNERS); do \
	    signoff sim runs/mode_change.toml mode_change --corner $$corner || exit 1; \
	done
