PYTHON ?= python3
BUILD := build
CELLS := prim_mirror prim_pair prim_rarray prim_carray prim_guard
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gds install pytest structure signoff crossings test clean

all: gds

gds: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: akis/*.py
	$(PYTHON) -m akis.build $(BUILD) $*

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

structure: gds
	$(PYTHON) -m akis.checks.structure $(CELLS:%=$(BUILD)/gds/%.gds)

# every configuration runs, and the target fails if any of them failed
signoff: gds
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# outside CI: the locked corners plus the crossings of process, passives and supply
crossings: gds
	signoff run signoff/crossings/primitives.toml --only spec -v

test: install
	$(MAKE) gds
	$(MAKE) pytest
	$(MAKE) structure
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
