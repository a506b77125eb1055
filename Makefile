PYTHON ?= python3
KIT := sky130
CELLS := ht_comparator

NETLISTS := $(CELLS:%=build/netlists/$(KIT)/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)

.PHONY: all install netlists layout test clean

all: install netlists layout

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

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
