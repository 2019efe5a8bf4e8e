PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the library cells and their size variants, read when a recipe runs, after the install
CELLS = $(shell $(PYTHON) -m akis.build --list)

.PHONY: all gds install pytest structure signoff crossings test clean

all: gds

gds: $(BUILD)/gds/.built

$(BUILD)/gds/.built: akis/*.py
	$(PYTHON) -m akis.build $(BUILD)
	touch $@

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
