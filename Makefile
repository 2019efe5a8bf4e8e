PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the library cells and their size variants, read when a recipe runs, after the install
CELLS = $(shell $(PYTHON) -m akis.build --list)
SCHEMATICS := tag_regulator

# a netlist that failed its check must not stand as built
.DELETE_ON_ERROR:

.PHONY: all gds netlists install pytest structure signoff crossings test clean

all: gds netlists

gds: $(BUILD)/gds/.built

$(BUILD)/gds/.built: akis/*.py
	$(PYTHON) -m akis.build $(BUILD)
	touch $@

# xschem writes the top level as a subcircuit; a missing symbol leaves no device behind, so the
# netlist must hold its subcircuit and every schematic's devices
netlists: $(SCHEMATICS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(BUILD)/spice $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/spice -N $*.spice $<
	$(PYTHON) -m akis.netlist $@ $*

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

structure: gds
	$(PYTHON) -m akis.checks.structure $(CELLS:%=$(BUILD)/gds/%.gds)

# every configuration runs, and the target fails if any of them failed
signoff: gds netlists
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# outside CI: the locked corners plus the crossings of process, passives and supply
crossings: gds netlists
	signoff run signoff/crossings/primitives.toml --only spec -v
	signoff run signoff/crossings/tag_regulator.toml --only spec -v

test: install
	$(MAKE) gds
	$(MAKE) netlists
	$(MAKE) pytest
	$(MAKE) structure
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
