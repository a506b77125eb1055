PYTHON ?= python3
KIT := sky130
CELLS := ht_comparator

NETLISTS := $(CELLS:%=build/netlists/$(KIT)/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)

.PHONY: all install tables matching netlists layout test clean

all: install tables matching netlists layout

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

TABLE_KITS := sky130 sg13g2
TABLE_SOURCES := haultrim/characterise.py haultrim/spice.py $(TABLE_KITS:%=signoff/trim_%.limits.toml)

tables: $(TABLE_KITS:%=build/tables/%/.done)

build/tables/%/.done: $(TABLE_SOURCES)
	$(PYTHON) -m haultrim.characterise --kit $* --out build/tables
	touch $@

matching: build/matching/sky130.json build/matching/sg13g2.json

build/matching/%.json: haultrim/matching.py haultrim/spice.py
	$(PYTHON) -m haultrim.cli matching --kit $* --out build/matching

netlists: $(NETLISTS)

layout: $(LAYOUTS)

build/netlists/$(KIT)/%.spice: sizing/$(KIT)/%.toml haultrim/netlist.py haultrim/record.py
	$(PYTHON) -m haultrim.cli netlist $* --kit $(KIT)

build/layout/%.gds: sizing/$(KIT)/%.toml haultrim/netlist.py haultrim/record.py $(wildcard haultrim/layout/*.py)
	$(PYTHON) -m haultrim.cli layout $* --kit $(KIT)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
