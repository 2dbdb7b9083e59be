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

.PHONY: size params typ corners mc trim tau layout pex model datasheet test check

params: build/sizing/params.json

build/sizing/params.json: sizing/extract.py
	$(PYTHON) -m sizing.extract

size: params netlist
	$(PYTHON) -m sizing.table $(DESIGN_TABLE) --netlist-dir build/netlist

# every bench once at the typical corner, without mismatch, in parallel; the
# target fails if any bench missed a row or failed to run
typ: netlist
	signoff sim $(CONFIG) $(PLAIN_BENCHES) $(COMMAND_BENCHES) --corner tt --samples 0 --out build/signoff/typ

corners: netlist
	signoff run $(CONFIG)

mc: netlist
	signoff sim $(CONFIG) trim --corner tt

# the 27 C production trim at each corner, nominal die and mismatch seeds; every
# corner runs, and the target fails at the end if any missed a row
trim: netlist
	@missed=""; for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --at temp=27 || missed="$$missed $$corner"; done; \
	if [ -n "$$missed" ]; then echo "make trim: missed or failed at:$$missed (see signoff/pending)"; exit 1; fi

# the filter time constant at the ends of its spread in silicon (design review
# R8): the deglitch resistor scaled by 0.87 and 1.18, the timing benches at
# every corner; results in build/signoff/tau_*, recorded in the design review
TAU_SCALES := 0.87 1.18
TAU_BENCHES := step noise dip

tau: netlist
	@missed=""; for scale in $(TAU_SCALES); do \
	  mkdir -p build/netlist_tau_$$scale; cp build/netlist/*.spice build/netlist_tau_$$scale/; \
	  $(PYTHON) benches/scale_filter.py build/netlist/monrail_deglitch.spice $$scale \
	    > build/netlist_tau_$$scale/monrail_deglitch.spice || exit 1; \
	  signoff sim $(CONFIG) $(TAU_BENCHES) -D netlist=build/netlist_tau_$$scale --samples 0 \
	    --out build/signoff/tau_$$scale || missed="$$missed $$scale"; done; \
	if [ -n "$$missed" ]; then echo "make tau: rows missed with the filter resistor scaled by:$$missed"; exit 1; fi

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
