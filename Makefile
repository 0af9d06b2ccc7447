PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
KIT := sky130A
KIT_LIBRARY := $(PDK_ROOT)/$(KIT)/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
RECORD := specs/cfta_first_cut.json
CELLS := cfta1 cfta2

# KIT
# The kit comes from PDK_ROOT alone, so a missing or wrong PDK_ROOT stops every target but clean.
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the $(KIT) kit)
endif
ifeq ($(wildcard $(KIT_LIBRARY)),)
$(error PDK_ROOT=$(PDK_ROOT) has no kit named $(KIT) (no $(KIT_LIBRARY)))
endif
endif

export PDK_ROOT

# The package is installed in editable form, which points at the tree that made the
# environment. A copy of the project (a sign-off fault run, for one) must run its own code.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all cells views tables tables-slice tables-doc equations-doc test pytest signoff clean magicrc FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: cells tables

cells: $(CELLS:%=build/netlist/%.json) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/xschem/%.spice) \
       $(CELLS:%=build/xschem/%.sch) \
       build/spice/kit.spice build/spice/cfta_levels.spice build/spice/cfta_replicas.spice

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# CELL NETLISTS FROM THE SIZING RECORD
build/netlist/%.json: $(RECORD) src/ophel_sizer/cells.py src/ophel_sizer/cellnet.py src/ophel_sizer/spice.py layout/devices.json \
                      $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cells $(RECORD) $* $@

# SCHEMATICS, typed out and netlisted for LVS
# Generated schematics stay in build/, and sign-off compares them with the committed ones.
# `make views` copies them into xschem/ when a designer means to change the committed views.
build/xschem/%.sch build/xschem/%.spice: build/netlist/%.json src/ophel_sizer/schematic.py src/ophel_sizer/cellnet.py
	$(PYTHON) -m ophel_sizer.schematic $< build/xschem/$*.sch --lvs build/xschem

views: $(CELLS:%=build/xschem/%.sch)
	cp $^ xschem/

# BENCH INCLUDES
# Plain ngspice runs of the benches take the kit and the record's levels from here. The kit
# file is rewritten only when PDK_ROOT moves, so nothing that includes it is rebuilt for nothing.
build/spice/kit.spice: FORCE
	@mkdir -p $(@D)
	@echo '.lib "$(KIT_LIBRARY)" tt' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; echo "wrote $@"; fi

build/spice/cfta_levels.spice: $(RECORD) src/ophel_sizer/cells.py src/ophel_sizer/cellnet.py layout/devices.json \
                               $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cells --levels $(RECORD) $@

# Replicas that read vds - vdsat of every signal-path device, from the cell netlists.
build/spice/cfta_replicas.spice: $(CELLS:%=build/netlist/%.json) benches/cfta.sp $(RECORD) src/ophel_sizer/benchgen.py \
                                 src/ophel_sizer/cells.py src/ophel_sizer/cellnet.py $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.benchgen $(RECORD) benches/cfta.sp $@ $(CELLS:%=build/netlist/%.json)

# LAYOUT
# Magic without its rc file reports an unknown command, so the file is checked first.
magicrc:
	@test -f $(MAGICRC) || { echo "make: the kit's Magic start-up file $(MAGICRC) is missing" >&2; exit 1; }

build/gds/%.gds: build/netlist/%.json layout/cell.tcl layout/netlist.tcl layout/place_route.tcl layout/devices.json \
                 | magicrc
	mkdir -p build/gds
	CELL=$* NETLIST=$< OUT=build/gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/cell.tcl </dev/null

# DEVICE TABLES
# One ngspice process for each corner of the locked limits, all corners at once.
# build.json is written last, so it stands for the whole set.
tables: build/tables/build.json

build/tables/build.json: src/ophel_sizer/tables.py src/ophel_sizer/spice.py src/ophel_sizer/cellnet.py layout/devices.json \
                         signoff/biquad.limits.toml $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cli tables

# The unit-test slice and the tables note are committed, so they are rewritten only on request.
tables-slice: tables
	$(PYTHON) -m ophel_sizer.cli tables-slice

tables-doc: tables
	$(PYTHON) -m ophel_sizer.cli tables-doc

equations-doc: $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cli equations-doc

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: cells tables
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/biquad.toml

clean:
	rm -rf build/netlist build/xschem build/gds build/signoff build/tables build/spice
