# The project's Python runs from a virtual environment under build/, so that pip never meets a
# distribution's externally managed interpreter.
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG ?= signoff/gilrest.toml
BENCH ?= psr
CORNER ?= tt
JOBS ?= 2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables tables-all layouts pictures sim signoff crossings model-records test pending clean wire-loads wire-check

DRAWN := bias ota a1 a2 an cfb pass pullup fbdiv
LAYOUTS := $(foreach block,$(DRAWN),$(if $(wildcard layout/$(block).tcl),build/layout/$(block).gds))
TOP_LAYOUT := build/layout/gilrest.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: tables layouts signoff

deps: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

$(PYTHON):
	$(BASE_PYTHON) -m venv $(VENV)

# GM/ID TABLES
tables:
	$(PYTHON) tools/gmid.py -j $(JOBS)

tables-all:
	$(PYTHON) tools/gmid.py -j $(JOBS) --all-corners

# DRAWN BLOCKS
# Each script places the kit's generated devices, draws its wires and writes build/layout/BLOCK.gds.
layouts: $(LAYOUTS) $(TOP_LAYOUT) build/lvs/gilrest_core.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# The top reads every leaf's GDS and writes its LEF abstract beside its own.
$(TOP_LAYOUT): $(LAYOUTS)

# The top's LVS reads the core without its generated wire loads, which are ideal capacitors.
build/lvs/gilrest_core.spice: spice/gilrest_core.spice
	@mkdir -p build/lvs
	grep -v '^cw_' $< > $@

# WIRE LOADS
# wire-loads writes the assembled layout's inter-block capacitances into gilrest_core;
# wire-check prints how far the written ones are from the current extraction.
wire-loads: layouts
	$(PYTHON) tools/wire_loads.py

wire-check: layouts
	$(PYTHON) tools/wire_loads.py --check

# The layout pictures in doc/img are made here and committed. KLayout's Python module renders them.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
pictures: layouts
	$(KLAYOUT_PYTHON) tools/layout_png.py $(LAYOUTS) $(TOP_LAYOUT) --out doc/img

# ONE BENCH AT ONE CORNER
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
# Every configuration runs whole. SIGNOFF OPEN passes while its misses are on the pending list.
# The models configuration takes most of the time, so the block configurations run beside it,
# one job each, and their reports are printed after it.
MODELS_CONFIG := signoff/gilrest.toml
BLOCK_CONFIGS := $(filter-out $(MODELS_CONFIG),$(CONFIGS))

signoff: tables layouts
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@test -f "$(MODELS_CONFIG)" || { echo "no $(MODELS_CONFIG)"; exit 1; }
	@mkdir -p build/reports
	@status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config -j 1 > build/reports/$$name.log 2>&1; echo $$? > build/reports/$$name.status) & \
	  pids="$$pids $$!"; \
	done; \
	signoff run $(MODELS_CONFIG) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid; done; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; cat build/reports/$$name.log; \
	  test "$$(cat build/reports/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# CROSSINGS
# Outside CI: the block benches at the crossings of the specification's ranges. The table it
# leaves in build/signoff/gilrest-crossings/spec is recorded in doc/crossings.md.
crossings: layouts
	signoff run crossings/crossings.toml -v

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build

# MODEL RECORDS
# Outside CI: the fitted model's PSR sweeps at every corner and a 200 us replay, into doc/model_records.md.
model-records: layouts
	$(PYTHON) tools/model_records.py

# DATASHEET
# Outside CI: the datasheet's own benches at the three corners, into build/datasheet.
DATASHEET_BENCHES := ds_dropout ds_load ds_line
.PHONY: datasheet plots

datasheet: layouts
	signoff sim datasheet/datasheet.toml $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/datasheet

# PLOTS
# The curves in doc/img are drawn from a sign-off run's folder and committed. RUN names the
# folder, by default the one that make signoff leaves.
RUN ?= build/signoff/gilrest
plots:
	$(PYTHON) tools/plots.py $(RUN) --out doc/img
