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

# A block is built from other cells and has no record; haultrim/netlist.py lists the blocks.
BLOCKS := $(shell $(PYTHON) -m haultrim.netlist)
ifneq ($(.SHELLSTATUS),0)
$(error $(PYTHON) -m haultrim.netlist failed, so the blocks are unknown)
endif

records = $(wildcard $(1:%=sizing/%/*.toml))
blocks = $(foreach kit,$(1),$(BLOCKS:%=$(2)/$(kit)/%.$(3)))
NETLISTS := $(patsubst sizing/%.toml,build/netlists/%.spice,$(call records,$(KITS)))
LAYOUTS := $(patsubst sizing/%.toml,build/layout/%.gds,$(call records,$(DRAWN_KITS)))
BLOCK_NETLISTS := $(call blocks,$(KITS),build/netlists,spice)
BLOCK_LAYOUTS := $(call blocks,$(DRAWN_KITS),build/layout,gds)

# The stem of a netlist or layout target is KIT/CELL.
kit = $(patsubst %/,%,$(dir $*))
cell = $(notdir $*)

.PHONY: all install tables matching netlists layout cosim test predictions clean

all: install tables matching netlists layout cosim

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

TABLE_SOURCES := haultrim/characterise.py haultrim/tableformat.py haultrim/spice.py haultrim/kits.py \
    $(KITS:%=signoff/trim_%.limits.toml)

tables: $(KITS:%=build/tables/%/.done)

build/tables/%/.done: $(TABLE_SOURCES)
	$(PYTHON) -m haultrim.characterise --kit $* --out build/tables
	touch $@

matching: $(KITS:%=build/matching/%.json)

build/matching/%.json: haultrim/matching.py haultrim/spice.py haultrim/kits.py signoff/trim_%.limits.toml
	$(PYTHON) -m haultrim.cli matching --kit $* --out build/matching

netlists: $(NETLISTS) $(BLOCK_NETLISTS)

layout: $(LAYOUTS) $(BLOCK_LAYOUTS)

build/netlists/%.spice: sizing/%.toml haultrim/netlist.py haultrim/record.py haultrim/kits.py
	$(PYTHON) -m haultrim.cli netlist $(cell) --kit $(kit) --out build/netlists

build/layout/%.gds: sizing/%.toml haultrim/netlist.py haultrim/record.py haultrim/kits.py \
    $(wildcard haultrim/layout/*.py)
	$(PYTHON) -m haultrim.cli layout $(cell) --kit $(kit) --out build/layout

# A block takes its leaves from their records and their layouts (Magic writes each leaf's .mag with its .gds).
$(BLOCK_NETLISTS): build/netlists/%.spice: $(wildcard sizing/*/*.toml) haultrim/netlist.py haultrim/record.py \
    haultrim/kits.py
	$(PYTHON) -m haultrim.cli netlist $(cell) --kit $(kit) --out build/netlists

$(BLOCK_LAYOUTS): build/layout/%.gds: $(LAYOUTS) haultrim/netlist.py haultrim/kits.py $(wildcard haultrim/layout/*.py)
	$(PYTHON) -m haultrim.cli layout $(cell) --kit $(kit) --out build/layout

# COUNTER FOR THE LOOP BENCH
# ngspice's d_cosim loads the counter as a library that Verilator builds through ngspice's own script.
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

cosim: build/cosim/trim_counter.so

build/cosim/trim_counter.so: rtl/trim_counter.v
	@test -f $(VLNGGEN) || { echo "missing $(VLNGGEN)"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- $(VLNGGEN) $(CURDIR)/rtl/trim_counter.v
	test -f $@

test:
	$(PYTHON) -m pytest -q

# PREDICTIONS AGAINST NGSPICE
# The sizer's offset sigma and delay are held within a factor of two of the offset bench's 40 samples in the
# sign-off runs, so those runs must come first. SKY130 is signed off on its extracted layout and is predicted
# with the layout's wiring, and SG13G2, which has no layout yet, on its schematic. The loop model is held word
# for word against the loop bench in the same runs, which must hold exactly the targets and corners of the
# configuration's loop rows. The edge rows are held against the model on each corner's divider from the dac
# bench and trip point from sourced_offset, error_lsb included, and so are both kits' ripple runs, whose ripple
# the model, having no supply, leaves out, so they agree only while the ripple moves no decision.
PREDICTED := $(PYTHON) -m haultrim.cli size comparator

predictions:
	mkdir -p build/predictions
	$(PREDICTED) --parasitics layout --kit sky130 --predict sizing/sky130/ht_comparator.toml --report build/predictions/sky130.json
	$(PYTHON) -m haultrim.cli size compare build/predictions/sky130.json build/signoff/trim_sky130/spec/values.csv
	$(PREDICTED) --parasitics schematic --kit sg13g2 --predict sizing/sg13g2/ht_comparator.toml --report build/predictions/sg13g2.json
	$(PYTHON) -m haultrim.cli size compare build/predictions/sg13g2.json build/signoff/trim_sg13g2/spec/values.csv
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sky130.toml build/signoff/trim_sky130/spec/loop
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sg13g2.toml build/signoff/trim_sg13g2/spec/loop
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sky130.toml build/signoff/trim_sky130/spec/loop_edge \
	    --bench loop_edge --transfers build/signoff/trim_sky130/spec/dac --trips build/signoff/trim_sky130/spec/values.csv
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sg13g2.toml build/signoff/trim_sg13g2/spec/loop_edge \
	    --bench loop_edge --transfers build/signoff/trim_sg13g2/spec/dac --trips build/signoff/trim_sg13g2/spec/values.csv
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sky130.toml build/signoff/trim_sky130/spec/loop_ripple \
	    --bench loop_ripple --transfers build/signoff/trim_sky130/spec/dac --trips build/signoff/trim_sky130/spec/values.csv
	$(PYTHON) -m haultrim.cli loopcheck signoff/trim_sg13g2.toml build/signoff/trim_sg13g2/spec/loop_ripple \
	    --bench loop_ripple --transfers build/signoff/trim_sg13g2/spec/dac --trips build/signoff/trim_sg13g2/spec/values.csv

clean:
	rm -rf build
