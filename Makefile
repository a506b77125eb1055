PYTHON ?= python3

# KITS AND CELLS
# The kits come from haultrim/kits.py, and the cells of a kit from its sizing records under sizing/KIT/.
KITS := $(shell $(PYTHON) -m haultrim.kits)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m haultrim.kits failed, so the kits are unknown)
endif
DRAWN_KITS := $(shell $(PYTHON) -m haultrim.kits --drawn)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m haultrim.kits --drawn failed, so the kits with a layout generator are unknown)
endif

records = $(wildcard $(1:%=sizing/%/*.toml))
NETLISTS := $(patsubst sizing/%.toml,build/netlists/%.spice,$(call records,$(KITS)))
LAYOUTS := $(patsubst sizing/%.toml,build/layout/%.gds,$(call records,$(DRAWN_KITS)))

# The stem of a netlist or layout target is KIT/CELL.
kit = $(patsubst %/,%,$(dir $*))
cell = $(notdir $*)

.PHONY: all install tables matching netlists layout test clean

all: install tables matching netlists layout

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

TABLE_SOURCES := haultrim/characterise.py haultrim/spice.py haultrim/kits.py $(KITS:%=signoff/trim_%.limits.toml)

tables: $(KITS:%=build/tables/%/.done)

build/tables/%/.done: $(TABLE_SOURCES)
	$(PYTHON) -m haultrim.characterise --kit $* --out build/tables
	touch $@

matching: $(KITS:%=build/matching/%.json)

build/matching/%.json: haultrim/matching.py haultrim/spice.py haultrim/kits.py signoff/trim_%.limits.toml
	$(PYTHON) -m haultrim.cli matching --kit $* --out build/matching

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/netlists/%.spice: sizing/%.toml haultrim/netlist.py haultrim/record.py haultrim/kits.py
	$(PYTHON) -m haultrim.cli netlist $(cell) --kit $(kit) --out build/netlists

build/layout/%.gds: sizing/%.toml haultrim/netlist.py haultrim/record.py haultrim/kits.py $(wildcard haultrim/layout/*.py)
	$(PYTHON) -m haultrim.cli layout $(cell) --kit $(kit) --out build/layout

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
