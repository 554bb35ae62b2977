PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota swap capbank bias buffer comparator tmdrv
DRAWN := ota capbank
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell).gds)
NETLISTS := $(foreach cell,$(CELLS),build/xschem/$(cell).spice)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).sch)
# The project's Python packages live in a virtual environment in build/, since a Debian python3
# refuses pip installs into itself. Benches and post scripts run as python3 from there.
ifndef SYSTEM_PYTHON
SYSTEM_PYTHON := $(shell command -v python3)
endif
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists schematics layouts pictures logic model setup test signoff clean
.SECONDEXPANSION:

all: netlists layouts logic model

schematics: $(SCHEMATICS)

netlists: $(NETLISTS)

cells/%.sch: cells/$$(*D)/$$(*F).py tools/schgen.py tools/core_devices.py
	$(SYSTEM_PYTHON) $<

# Several xschem runs may start at once under make -j, so undo stays in memory.
build/xschem/%.spice: cells/$$*/$$*.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
# Each drawn cell has a Magic Tcl script beside its schematic that writes NAME.gds where it runs.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layouts: $(LAYOUTS)

build/layout/%.gds: cells/$$*/$$*.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@

# The filter simulates the ota from Magic's extraction with its small and quiet coupling
# capacitors lumped to vss, which cuts the cost of a time point by a third (doc/failures/ci-time-out.md).
OTA_QUIET := bn bp cn cp vcm code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 tg0 tg1 tg2 tg3 tg4
REDUCED := build/layout/ota_reduced.spice

layouts: $(REDUCED)

$(REDUCED): build/layout/ota.gds build/xschem/ota.spice tools/reduce_parasitics.py signoff/ota.toml
	signoff extract signoff/ota.toml ota
	$(SYSTEM_PYTHON) tools/reduce_parasitics.py build/extracted/ota.spice $@ --quiet "$(OTA_QUIET)" --threshold 0.5e-15

# The committed pictures of the drawn cells, remade by hand after a layout change
pictures: $(LAYOUTS)
	for cell in $(DRAWN); do \
	    klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=cells/$$cell/$$cell.png || exit 1; \
	done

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

# MODEL
model: build/model/ota.osdi

build/model/%.osdi: cells/$$*/$$*.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# FLOW
# The counter through the kit's stock OpenROAD flow, from the start each time (flow/run.sh); output in build/flow
.PHONY: flow

flow:
	bash flow/run.sh

# SETUP AND CHECKS
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .
	@touch $@

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/ota.toml
	signoff run signoff/capbank.toml
	signoff run signoff/kaupass.toml

clean:
	rm -rf build

# RUNS OUTSIDE CI
.PHONY: mode-change crossings reference-counts model-sweeps sequence buffer-mismatch
MODE_CORNERS := tt ss_cold ff_hot

mode-change: netlists layouts logic
	for corner in $(MODE_CORNERS); do \
	    signoff sim runs/mode_change.toml mode_change --corner $$corner || exit 1; \
	done

# Four runs at a time, each under its own name so that the folders of parallel runs stay apart.
# The trim bench runs at the crossings at 27 C only, since it measures each part at -40 and 125 C
# too, and comes first as it takes the longest. THD runs where the cascode headroom is least.
CROSSING_BENCHES ?= ota startup stability comparator buffer
CROSSING_CORNERS ?= ss_high_1v62_m40 ss_high_1v62_27 ff_low_1v62_125 ff_low_1v62_27 \
    ss_low_1v62_m40 ss_low_1v62_27 ff_high_1v98_125 ff_high_1v98_27
TRIM_CROSSINGS ?= ss_high_1v62_27 ff_low_1v62_27 ss_low_1v62_27 ff_high_1v98_27
THD_CROSSINGS ?= ff_low_1v62_125
CROSSING_RUNS ?= $(foreach corner,$(TRIM_CROSSINGS),trim:$(corner)) $(foreach corner,$(THD_CROSSINGS),thd:$(corner)) \
    $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench):$(corner)))
CROSSING_JOBS ?= 4

crossings: setup netlists layouts logic
	@mkdir -p build/crossings
	{ git rev-parse --short HEAD; git status --short; } > build/crossings/tree-$$(date +%H%M).txt
	for run in $(CROSSING_RUNS); do echo $$run; done | tr : ' ' | \
	    xargs -P $(CROSSING_JOBS) -n 2 sh -c 'signoff sim runs/crossings.toml $$0 --corner $$1 -D part=$$0-$$1 \
	        > build/crossings/$$0-$$1.log 2>&1 || echo "$$0 at $$1 did not pass"'
	@grep -h "^row" build/crossings/*.log

# R16: the fit counts of the trim bench against a run stepped at most 2 ns inside the windows;
# REFERENCE_CORNER=NAME runs one corner of the same configuration alone
reference-counts: setup netlists layouts logic
	$(if $(REFERENCE_CORNER),signoff sim runs/reference_count.toml reference_count --corner $(REFERENCE_CORNER),signoff run runs/reference_count.toml)

# The model's long records at the three corners, the transistor THD check at 300 mVpp, code 0, and
# the datasheet's transistor curves at tt; the tables land in doc/runs/model
MODEL_CORNERS := tt ss_cold ff_hot
SWEEP_JOBS ?= 4
SWEEP_RUNS := $(foreach corner,$(MODEL_CORNERS),thd:$(corner)) response:tt \
    $(foreach corner,$(MODEL_CORNERS),model_drift:$(corner) model_thd:$(corner) model_stopband:$(corner))

model-sweeps: setup netlists layouts logic model
	@rm -rf build/model-sweeps && mkdir -p build/model-sweeps
	{ git rev-parse --short HEAD; git status --short; } > build/model-sweeps/tree.txt
	for run in $(SWEEP_RUNS); do echo $$run; done | tr : ' ' | \
	    xargs -P $(SWEEP_JOBS) -n 2 sh -c 'extra=; [ $$0 = thd ] && extra="--at code=0 --at tone=0.15"; \
	        signoff sim runs/model_sweeps.toml $$0 --corner $$1 -D part=$$0-$$1 $$extra --out build/model-sweeps/$$0-$$1 \
	        > build/model-sweeps/$$0-$$1.log 2>&1 || echo "$$0 at $$1 did not pass"'
	$(PYTHON) tools/collect_records.py build/model-sweeps doc/runs/model

# R25: the tester's whole sequence in one transient at the three corners, in parallel, each run
# under its own name and folder. SEQUENCE_AT=counts=1 runs the power-up, the first count and the
# tone only, to estimate the cost.
SEQUENCE_CORNERS ?= tt ss_cold ff_hot
SEQUENCE_RECORD ?= doc/runs/sequence.md

sequence: setup netlists layouts logic
	@rm -rf build/sequence && mkdir -p build/sequence
	{ git rev-parse --short HEAD; git status --short; } > build/sequence/tree.txt
	for corner in $(SEQUENCE_CORNERS); do echo $$corner; done | \
	    xargs -P 3 -n 1 sh -c 'begin=$$(date +%s); \
	        signoff sim runs/sequence.toml sequence --corner $$0 -D part=$$0 -j 1 $(if $(SEQUENCE_AT),--at $(SEQUENCE_AT)) \
	        --out build/sequence/$$0 > build/sequence/$$0.log 2>&1 || echo "sequence at $$0 did not pass"; \
	        echo $$(($$(date +%s) - begin)) > build/sequence/$$0.seconds'
	$(PYTHON) tools/sequence_record.py build/sequence $(SEQUENCE_RECORD) $(SEQUENCE_CORNERS)

# The buffer alone over mismatch at the cold corners and crossings, with tt and the hot corners
BUFFER_CORNERS ?= ss_cold ss_high_1v98_m40 ss_low_1v62_m40 tt_1v62_m40 tt_1v98_m40 tt ff_hot ff_low_1v62_125
BUFFER_JOBS ?= 4
BUFFER_RECORD ?= doc/runs/buffer-mismatch.md

buffer-mismatch: setup netlists
	@rm -rf build/buffer-mismatch && mkdir -p build/buffer-mismatch
	{ git rev-parse --short HEAD; git status --short; } > build/buffer-mismatch/tree.txt
	signoff sim runs/buffer_mismatch.toml buffer_thd --corner $(shell echo $(BUFFER_CORNERS) | tr ' ' ,) \
	    -j $(BUFFER_JOBS) --out build/buffer-mismatch/runs > build/buffer-mismatch/run.log 2>&1 || \
	    echo "buffer_thd did not pass every row, see build/buffer-mismatch/run.log"
	$(PYTHON) tools/buffer_mismatch_record.py build/buffer-mismatch $(BUFFER_RECORD) $(BUFFER_CORNERS)

# DATASHEET
.PHONY: datasheet-plots

datasheet-plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir matplotlib
	$(PYTHON) tools/datasheet_plots.py
