# sawband-sizer build

CELLS       := gm_gyrator negative_conductance gm_input cap_node_b cap_node_a bias varactor_bank cmfb resonator
BENCHES     := gm_gyrator_cell negative_conductance_cell gyrator bias_cell varactor_bank_cell cmfb_loop cmfb_step tune trim supply
PYTHON      ?= python3
PDK         ?= sky130A
MAGICRC      = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM       = xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory'
SIGNOFF_CFG := signoff/resonator.toml

NETLISTS    := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/lvs/%.spice)
DECKS       := $(BENCHES:%=build/bench/%.spice)
LAID_OUT    := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS         := $(LAID_OUT:%=build/gds/%.gds)
EXTRACTED   := $(LAID_OUT:%=build/extracted/%.spice)
TABLES      := build/tables/done

export PDK

.PHONY: all test env netlists decks layout tables signoff convergence pytest cellbench check-pair check-gyrator annotate clean
.DELETE_ON_ERROR:

all: netlists decks layout tables signoff

# The cell benches store the figures that some tests read, so they run first
test: netlists decks layout tables cellbench pytest check-pair check-gyrator signoff convergence

env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; point it at the folder that holds $(PDK)" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "error: $(PDK_ROOT)/$(PDK) does not exist" >&2; exit 1; }
	@for tool in xschem magic ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@mkdir -p $${HOME:-/tmp}/.xschem

annotate:
	$(PYTHON) -m sawband annotate

# Netlists from the schematics
netlists: env $(NETLISTS)

build/netlist/%.spice: xschem/%.sch design/resonator.toml | env
	@mkdir -p $(@D)
	$(PYTHON) -m sawband annotate --check
	$(XSCHEM) -n -s -q -x --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $< || { echo "error: xschem failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

build/lvs/%.spice: xschem/%.sch design/resonator.toml | env
	@mkdir -p $(@D)
	$(PYTHON) -m sawband annotate --check
	$(XSCHEM) -n -s -q -x --tcl 'set top_is_subckt 1; set lvs_netlist 1' -o $(@D) -N $(@F) $< || { echo "error: xschem failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no netlist for $<" >&2; exit 1; }

# Bench decks
decks: env $(DECKS)

build/bench/%.spice: bench/%.sch $(wildcard xschem/*.sch xschem/*.sym) | env
	@mkdir -p $(@D)
	$(XSCHEM) -n -s -q -x -o $(@D) -N $(@F) $< || { echo "error: xschem failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no deck for $<" >&2; exit 1; }

# Layouts
layout: env $(GDS)

build/layout/sizes.tcl: design/resonator.toml sawband/design.py
	$(PYTHON) -m sawband layout-sizes $@

build/gds/%.gds: layout/%.tcl layout/common.tcl build/layout/sizes.tcl | env
	@mkdir -p $(@D) build/layout/$*
	@rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; echo "error: layout script $< failed (build/layout/$*/magic.log)" >&2; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/$*/magic.log; echo "error: layout script $< wrote no $@" >&2; exit 1; }

# The top reads the other cells' GDS
build/gds/resonator.gds: $(filter-out build/gds/resonator.gds,$(GDS))

# Device tables
tables: env $(TABLES)

$(TABLES): design/resonator.toml design/corners.toml signoff/resonator.limits.toml sawband/tables.py sawband/corners.py sawband/spice.py | env
	@rm -f $@
	$(PYTHON) -m sawband tables $(if $(JOBS),--jobs $(JOBS))
	@touch $@

# Tests and sign-off
pytest: netlists decks tables $(EXTRACTED)
	@test -d build/cellbench || echo "note: no stored cell bench results in build/cellbench; the tests that read them fail until you run make cellbench" >&2
	$(PYTHON) -m pytest -q tests

check-pair: tables netlists decks $(EXTRACTED)
	$(PYTHON) -m sawband check pair

check-gyrator: tables netlists decks $(EXTRACTED)
	$(PYTHON) -m sawband check gyrator

# Extracted netlists for the benches and the checks
build/extracted/%.spice: build/gds/%.gds build/lvs/%.spice $(SIGNOFF_CFG)
	signoff extract $(SIGNOFF_CFG) $*
	@test -s $@ || { echo "error: signoff extract wrote no $@" >&2; exit 1; }

# Cell benches on schematic and extracted netlists, stored in build/cellbench (TABLE=doc/cell_bench.rst rewrites the report)
cellbench: netlists decks $(EXTRACTED)
	$(PYTHON) -m sawband cellbench $(if $(TABLE),--table $(TABLE)) $(if $(JOBS),--jobs $(JOBS))

# The sign-off's fault runs the pair check, so it needs the tables and extracted netlists too
signoff: netlists decks layout tables $(EXTRACTED)
	signoff run $(SIGNOFF_CFG)

# Every operating point of the sign-off's resonator benches must converge without gmin or source stepping
convergence:
	$(PYTHON) -m sawband convergence

clean:
	rm -rf build
