PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := monrail_reference monrail_divider monrail_comparator monrail_deglitch monrail_output
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: netlist
netlist: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and many parallel starts need the undo buffer in memory
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

CONFIG := signoff/models.toml
PLAIN_BENCHES := divider cycle current startup
COMMAND_BENCHES := trim step noise powerup dip
DESIGN_TABLE := sizing/design.toml

.PHONY: size params typ corners mc trim layout pex model datasheet test check

params: build/sizing/params.json

build/sizing/params.json: sizing/extract.py
	$(PYTHON) -m sizing.extract

size: params netlist
	$(PYTHON) -m sizing.table $(DESIGN_TABLE) --netlist-dir build/netlist

# every bench once at the typical corner, without mismatch
typ: netlist
	@for bench in $(PLAIN_BENCHES) $(COMMAND_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

corners: netlist
	signoff run $(CONFIG)

mc: netlist
	signoff sim $(CONFIG) trim --corner tt

trim: netlist
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --at temp=27 || exit 1; done

layout pex model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

test: netlist
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# what CI runs: every configuration in signoff/, whole, then the open items
check: netlist test
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"; cat signoff/pending
