PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
KIT := sky130A
KIT_LIBRARY := $(PDK_ROOT)/$(KIT)/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
RECORD := specs/biquad.json
CELLS := cfta1 cfta2

# The design targets of the committed record. `make` sizes them again into build/, and sign-off
# compares the two records, so the committed one is always the tool's own output.
SIZING_ARGS := --f0 1e6 --q 1 --range 0.5e6 2e6 --idd 200e-6 --input-peak 5e-6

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

.PHONY: all cells views tables tables-slice tables-doc equations-doc sizing predict check-predictions record sizing-doc \
        test pytest signoff clean magicrc FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: cells tables sizing

cells: $(CELLS:%=build/netlist/%.json) $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/xschem/%.spice) \
       $(CELLS:%=build/xschem/%.sch) build/xschem/biquad.sch build/xschem/biquad.spice build/xschem/biquad.sym \
       build/spice/kit.spice build/spice/cfta_levels.spice build/spice/cfta_replicas.spice \
       build/spice/biquad_resnoise.spice build/spice/biquad_nodeset.spice build/spice/biquad_pex.spice

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# CELL NETLISTS FROM THE SIZING RECORD
build/netlist/%.json: $(RECORD) src/ophel_sizer/cells.py src/ophel_sizer/cellnet.py src/ophel_sizer/spice.py layout/devices.json \
                      $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cells $(RECORD) $* $@

# BIQUAD BLOCK: the cells, C1 and C2, the bias and the references
build/netlist/biquad.json: $(RECORD) src/ophel_sizer/biquad.py src/ophel_sizer/cells.py src/ophel_sizer/cellnet.py \
                           layout/devices.json $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.biquad $(RECORD) $@

# SCHEMATICS, typed out and netlisted for LVS
# Generated schematics stay in build/, and sign-off compares them with the committed ones.
# `make views` copies them into xschem/ when a designer means to change the committed views.
build/xschem/%.sch build/xschem/%.spice: build/netlist/%.json src/ophel_sizer/schematic.py src/ophel_sizer/cellnet.py
	$(PYTHON) -m ophel_sizer.schematic $< build/xschem/$*.sch --lvs build/xschem

# Cell symbols, which the block schematic places
BLOCK_SOURCES := src/ophel_sizer/blockschem.py src/ophel_sizer/schematic.py src/ophel_sizer/cellnet.py

$(CELLS:%=build/xschem/%.sym): build/xschem/%.sym: build/netlist/%.json $(BLOCK_SOURCES)
	$(PYTHON) -m ophel_sizer.blockschem $< --symbol $@

# The block netlist holds the block's own devices and the cell instances only, so a bench
# includes the cell netlists beside it.
build/xschem/biquad.sch build/xschem/biquad.spice &: build/netlist/biquad.json $(CELLS:%=build/netlist/%.json) \
                                                     $(CELLS:%=build/xschem/%.sym) $(CELLS:%=build/xschem/%.sch) \
                                                     $(BLOCK_SOURCES)
	$(PYTHON) -m ophel_sizer.blockschem $< build/xschem/biquad.sch --lvs build/xschem

build/xschem/biquad.sym: build/netlist/biquad.json $(BLOCK_SOURCES)
	$(PYTHON) -m ophel_sizer.blockschem $< --symbol $@

views: $(CELLS:%=build/xschem/%.sch) $(CELLS:%=build/xschem/%.sym) build/xschem/biquad.sch build/xschem/biquad.sym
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

# Body noise of every res_xhigh_po of the biquad, for the noise and dr benches.
build/spice/biquad_resnoise.spice: build/xschem/biquad.spice $(CELLS:%=build/xschem/%.spice) benches/biquad_dut.spice \
                                   src/ophel_sizer/resnoise.py $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.resnoise benches/biquad_dut.spice build/xschem/biquad.spice \
	    $(CELLS:%=build/xschem/%.spice) --out $@

# Operating point of the block at tt, the mc bench's starting guess.
build/spice/biquad_nodeset.spice: build/xschem/biquad.spice $(CELLS:%=build/xschem/%.spice) benches/biquad_dut.spice \
                                  benches/biquad_rig.spice build/spice/kit.spice build/spice/cfta_levels.spice src/ophel_sizer/nodeset.py \
                                  $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.nodeset --out $@

# EXTRACTED CELLS
# The block has no layout, so plain runs of the quiet bench place the block netlist over these,
# renamed to biquad_pex. Sign-off extracts the cells again for its own runs.
build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/biquad.toml $*

build/spice/biquad_pex.spice: build/xschem/biquad.spice $(CELLS:%=build/extracted/%.spice) src/ophel_sizer/pexblock.py \
                              $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.pexblock build/xschem/biquad.spice $(CELLS:%=build/extracted/%.spice) --out $@

# LAYOUT
# Magic without its rc file reports an unknown command, so the file is checked first.
magicrc:
	@test -f $(MAGICRC) || { echo "make: the kit's Magic start-up file $(MAGICRC) is missing" >&2; exit 1; }

build/gds/%.gds: build/netlist/%.json layout/cell.tcl layout/netlist.tcl layout/place_route.tcl layout/devices.json \
                 | magicrc
	mkdir -p build/gds
	CELL=$* NETLIST=$< OUT=build/gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/cell.tcl </dev/null

# SIZING
# The tool sizes the targets into build/specs; `make record` copies the result over the
# committed record when a designer means to change it.
SIZING_SOURCES := src/ophel_sizer/sizing.py src/ophel_sizer/predict.py src/ophel_sizer/equations.py \
                  src/ophel_sizer/lookup.py src/ophel_sizer/cells.py models/biquad_ideal.spice

sizing: build/specs/biquad.json

build/specs/biquad.json: build/tables/build.json $(SIZING_SOURCES) $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m ophel_sizer.cli size $(SIZING_ARGS) --out $@ > build/specs/sizing.txt || { cat build/specs/sizing.txt; exit 1; }
	@tail -n 12 build/specs/sizing.txt

record: build/specs/biquad.json
	cp $< $(RECORD)

# PREDICTIONS of the committed record, and their check against ngspice on the schematic netlists
predict: build/tables/build.json $(VENV)/.installed
	@mkdir -p build/predict
	$(PYTHON) -m ophel_sizer.cli predict $(RECORD) --json build/predict/biquad.json > build/predict/biquad.txt; \
	status=$$?; cat build/predict/biquad.txt; exit $$status

check-predictions: $(CELLS:%=build/xschem/%.spice) build/tables/build.json benches/biquad_cells.sp $(VENV)/.installed
	$(PYTHON) -m ophel_sizer.cli check-predictions $(RECORD) --json build/check/figures.json

# The sizing note is committed, so it is rewritten only on request, from a committed tree.
sizing-doc: sizing predict check-predictions
	$(PYTHON) -m ophel_sizer.cli sizing-doc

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

signoff: cells sizing
	signoff run signoff/biquad.toml

clean:
	rm -rf build/netlist build/xschem build/gds build/extracted build/signoff build/tables build/spice build/specs build/predict build/check
