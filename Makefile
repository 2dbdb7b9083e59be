PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := monrail_reference monrail_divider monrail_comparator monrail_deglitch monrail_output
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
# cores for the sign-off runs of corners, sweeps and datasheet, e.g. make sweeps JOBS="-j 2"
JOBS ?=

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
COMMAND_BENCHES := trim step noise powerup dip model
DESIGN_TABLE := sizing/design.toml

.PHONY: size params typ corners mc trim tau crossings sweeps layout pictures pex model datasheet test check

params: build/sizing/params.json

build/sizing/params.json: sizing/extract.py
	$(PYTHON) -m sizing.extract

size: params netlist
	$(PYTHON) -m sizing.table $(DESIGN_TABLE) --netlist-dir build/netlist

# every bench once at the typical corner, without mismatch, in parallel; the
# target fails if any bench missed a row or failed to run
typ: netlist
	signoff sim $(CONFIG) $(PLAIN_BENCHES) $(COMMAND_BENCHES) --corner tt --samples 0 --out build/signoff/typ

corners: netlist layout
	signoff run $(CONFIG) --out build/signoff/models $(JOBS)

# the trim bench over 100 fixed seeds at the typical corner, at each temperature
# of its rows (-40, 27 and 85 C), on the drawn core; outside CI, recorded in
# doc/mismatch.md
MC_SAMPLES ?= 100

mc: netlist layout
	signoff sim $(CONFIG) trim --corner tt --samples $(MC_SAMPLES) --out build/signoff/mc $(JOBS); \
	status=$$?; $(PYTHON) benches/mc_summary.py build/signoff/mc > build/signoff/mc/summary.md || status=1; \
	cat build/signoff/mc/summary.md; exit $$status

# the 27 C production trim at each corner, nominal die and mismatch seeds; every
# corner runs, and the target fails at the end if any missed a row
trim: netlist
	@missed=""; for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --at temp=27 || missed="$$missed $$corner"; done; \
	if [ -n "$$missed" ]; then echo "make trim: missed or failed at:$$missed (see signoff/pending)"; exit 1; fi

# the filter time constant at the ends of its spread in silicon (design review
# R8): the deglitch resistor scaled by 0.87 and 1.18 in the deglitch schematic,
# which these runs simulate in place of its layout, the timing benches at every
# corner; results in build/signoff/tau_*, recorded in doc/crossings.md
TAU_SCALES := 0.87 1.18
TAU_BENCHES := step noise dip

tau: netlist layout
	@missed=""; for scale in $(TAU_SCALES); do \
	  mkdir -p build/netlist_tau_$$scale; cp build/netlist/*.spice build/netlist_tau_$$scale/; \
	  $(PYTHON) benches/scale_filter.py build/netlist/monrail_deglitch.spice $$scale \
	    > build/netlist_tau_$$scale/monrail_deglitch.spice || exit 1; \
	  signoff sim $(CONFIG) $(TAU_BENCHES) -D netlist=build/netlist_tau_$$scale -D deglitch_layout= \
	    --samples 0 --out build/signoff/tau_$$scale $(JOBS) || missed="$$missed $$scale"; done; \
	if [ -n "$$missed" ]; then echo "make tau: rows missed with the filter resistor scaled by:$$missed"; exit 1; fi

# the drawn core: one Magic script a cell, each run in a folder of its own
# because generated device cells of different scripts may share names
DRAWN := monrail_reference monrail_comparator monrail_divider monrail_deglitch monrail_output
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
ANALOG := signoff/analog.toml

layout: $(DRAWN:%=build/layout/%.gds)
	signoff run $(ANALOG) --only drc --out build/signoff/layout

# the divider's script reads its leg lengths from the schematic generator
build/layout/monrail_divider.gds: cells/divider_units.py

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > magic.log 2>&1 </dev/null
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# pictures of the drawn cells in layout/, made with KLayout's Python module from the
# GDS; PICTURES narrows the list
PICTURES ?= $(DRAWN)
PICTURE_SIZE_monrail_reference := 1000 900
PICTURE_SIZE_monrail_comparator := 1400 700
PICTURE_SIZE_monrail_divider := 900 1000
PICTURE_SIZE_monrail_deglitch := 600 1300
PICTURE_SIZE_monrail_output := 1200 900

pictures: $(PICTURES:%=build/layout/%.gds)
	@test -n "$(PYTHON_EXE)" || { echo "make pictures: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(foreach cell,$(PICTURES),$(PYTHON_EXE) layout/picture.py build/layout/$(cell).gds layout/$(cell).png $(PICTURE_SIZE_$(cell)) &&) true

# LVS and capacitance extraction of the drawn cells into build/extracted
pex: netlist layout
	signoff run $(ANALOG) --only lvs,pex --out build/signoff/pex
	signoff extract $(ANALOG) --out build/signoff/extract

# each block's shortest bench at the crossings of process, temperature, supply
# and passives (outside CI, recorded in doc/crossings.md)
crossings: netlist layout
	signoff run benches/crossings.toml --out build/signoff/crossings

# the behavioural model compiled for integration, then the model bench at
# every corner: block runs give the parameters, and the model and the
# transistors meet on the same 1 mV/us ramp (row model_agreement)
build/model/monrail.osdi: model/monrail.va
	@mkdir -p build/model
	openvaf $< -o $@

model: netlist layout build/model/monrail.osdi
	signoff sim $(CONFIG) model --out build/signoff/model

# curves of the datasheet on the nominal die: thresholds and hysteresis against
# temperature, current against VDD, assertion time against step depth (outside CI)
SWEEPS := benches/sweeps.toml
SWEEP_BENCHES := trim step supply

sweeps: netlist layout
	signoff sim $(SWEEPS) $(SWEEP_BENCHES) --out build/signoff/sweeps $(JOBS)
	$(PYTHON) doc/datasheet.py --gaps build/signoff/sweeps

# doc/datasheet.md and its plots from the records in build/signoff; a record that
# is missing is made first, except that of make mc, which the datasheet states as
# not run. A sweep point without a figure is stated in the datasheet.
datasheet: netlist layout
	@test -f build/signoff/models/report.json || $(MAKE) corners
	@test -f build/signoff/analog/report.json || signoff run $(ANALOG) --out build/signoff/analog $(JOBS)
	@test -f build/signoff/sweeps/spec/values.csv || \
	  signoff sim $(SWEEPS) $(SWEEP_BENCHES) --out build/signoff/sweeps $(JOBS)
	$(PYTHON) doc/datasheet.py --records build/signoff --out doc

test: netlist
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# what CI runs: every configuration in signoff/, whole, then the open items
check: netlist layout test
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"; cat signoff/pending
