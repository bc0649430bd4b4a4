# Fenmix build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= .venv/bin/python
export PYTHON
SIGNOFF ?= signoff
OPENVAF ?= openvaf

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all lock netlists venv test signoff twotone clean layout layout-png lef symbol-png
.PHONY: view-parameters view-step sweep-lo sweep-lo-buffer sweep-wide sweep-temperature sweep-power coil-capacitance twotone-tolerance model-iip3 iip2-check iip2-spread iip2-lobuf if-response datasheet degeneration-resistance

all: lock netlists build/lvs/fenmix_core.spice build/lvs/fenmix_buffer.spice build/lvs/fenmix.spice layout lef \
		build/merged/fenmix.spice build/view/fenmix_view.osdi

# copy the locked limits, or keep the committed copy where no shared lock lies beside the clone
lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ .; \
	else echo "lock: no ../shared/lock beside this clone, keeping the committed copy"; fi

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< build/netlist

# the drawn core's schematic for LVS and sign-off: its three leaf cells under the core level
build/lvs/fenmix_core.spice: build/netlist/fenmix_gm.spice build/netlist/fenmix_quad.spice \
		build/netlist/fenmix_load.spice spice/fenmix_core.spice scripts/core_netlist.sh
	scripts/core_netlist.sh build/netlist spice/fenmix_core.spice $@

# the buffer's schematic for LVS: Magic extracts the deep n-well diodes only under the
# photo layer, so they leave the netlist that LVS compares and come back as wiring
build/lvs/fenmix_buffer.spice: build/netlist/fenmix_buffer.spice
	mkdir -p $(dir $@)
	grep -v 'parasitic__diode_ps2dn' $< >$@.tmp
	mv $@.tmp $@

# the macro's schematic for LVS and sign-off: every leaf under the top level
build/lvs/fenmix.spice: build/netlist/fenmix_bias.spice build/netlist/fenmix_cm.spice \
		build/lvs/fenmix_buffer.spice build/netlist/fenmix_lobuf.spice build/lvs/fenmix_core.spice \
		spice/fenmix.spice
	mkdir -p $(dir $@)
	{ echo "* Fenmix macro, schematic for LVS"; cat $^; } >$@.tmp
	mv $@.tmp $@

# draw the core and every leaf in Magic, each into a folder of its own under build/layout
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/fenmix_*.tcl))
layout: $(LAYOUTS) build/layout/fenmix.gds
build/layout/fenmix_%.gds: layout/fenmix_%.tcl layout/devices.tcl
	LAYOUT_DIR=$(CURDIR)/build/layout/fenmix_$* $(MAGIC) $< </dev/null
	test -s build/layout/fenmix_$*/fenmix_$*.gds
	cp build/layout/fenmix_$*/fenmix_$*.gds $@

# place the drawn leaves into the macro and strap them
build/layout/fenmix.gds: layout/fenmix.tcl layout/devices.tcl $(LAYOUTS)
	LAYOUT_DIR=$(CURDIR)/build/layout/fenmix $(MAGIC) $< </dev/null
	test -s build/layout/fenmix/fenmix.gds
	cp build/layout/fenmix/fenmix.gds $@

# the macro's extraction with each transistor's parallel fingers as one instance (m and mult),
# which signoff/fenmix.toml simulates: Magic's netlist from the macro's own configuration, which
# keeps Magic's, merged by fenmix/merge.py; sign-off matches it against the layout again
build/merged/fenmix.spice: build/layout/fenmix.gds build/lvs/fenmix.spice fenmix/merge.py | .venv/.done
	$(SIGNOFF) extract signoff/fenmix_macro.toml fenmix
	mkdir -p $(dir $@)
	$(PYTHON) -m fenmix.merge build/extracted/fenmix.spice $@.tmp
	mv $@.tmp $@

# the behavioural view for ngspice's OSDI loader
build/view/fenmix_view.osdi: view/fenmix_view.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@.tmp
	mv $@.tmp $@

# the macro's LEF, written by Magic from the macro's GDS
lef: build/lef/fenmix.lef
build/lef/fenmix.lef: layout/lef.tcl build/layout/fenmix.gds
	$(MAGIC) $< </dev/null
	test -s $@

# pictures of the drawn cells for the documents (KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: $(LAYOUTS) build/layout/fenmix.gds
	for gds in $(LAYOUTS) build/layout/fenmix.gds; do \
	  cell=$$(basename $$gds .gds); $(PYTHON_EXE) scripts/layout_png.py $$gds doc/$${cell}_layout.png || exit 1; \
	done

# picture of the macro symbol for the datasheet (xschem's SVG export, rendered by ImageMagick)
symbol-png:
	scripts/symbol_png.sh doc/fenmix_symbol.png

# install the Python packages into a folder of the project's own
venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

twotone: all venv
	$(SIGNOFF) sim signoff/fenmix.toml twotone --corner tt

signoff: all venv
	$(SIGNOFF) run signoff/fenmix.toml

clean:
	rm -rf build

# datasheet sweeps, each through signoff sim with the drawn core extracted, into doc/sweeps
SWEEP_JOBS ?= 4
SWEEP_DIR ?= build/sweeps
SWEEP = $(PYTHON) scripts/sweep.py --jobs $(SWEEP_JOBS) --out $(SWEEP_DIR)

# gain and IIP3 against the LO source amplitude at tt and slow
sweep-lo: all venv
	$(SWEEP) lo_drive

# buffered gain and IIP3 at tt against -16 to -4 dBm of LO across the termination
sweep-lo-buffer: all venv
	$(SWEEP) lo_buffer

# the wide mode's IIP3 at a 300 MHz IF at every corner, and its gain with the buffered LO at tt
sweep-wide: all venv
	$(SWEEP) wide_mode

# gain, IIP3 and headroom at -40, 27 and 85 C at every corner
sweep-temperature: all venv
	$(SWEEP) temperature

# gain and IIP3 at -30 to -15 dBm a tone at tt, one record a point
sweep-power: all venv
	$(SWEEP) input_power

# gain and IIP3 at slow and fast against 0 to 200 fF of coil terminal capacitance per side
coil-capacitance: all venv
	$(SWEEP) coil_capacitance

# two-tone IM3 at tt with reltol and the maximum step halved
twotone-tolerance: all venv
	$(SWEEP) tolerance

# gain at fast and IIP3 at slow with 2.8 ohm more in each degeneration path, on a copy of the tree
degeneration-resistance: all venv
	$(PYTHON) scripts/degeneration_resistance.py --jobs $(SWEEP_JOBS)

# gain against IF at tt and fast with IFW low and high, RF at 1.900 GHz and the LO moved, beside the model's lines
if-response: all venv
	$(SWEEP) if_response

# the view's parameters: the model testbench in every mode, the supply, gain and pin testbenches at
# tt, slow and fast (build/view), then one .model card a corner into view/fenmix_view.lib
VIEW_JOBS ?= 4
view-parameters: all venv
	$(PYTHON) scripts/view_runs.py --jobs $(VIEW_JOBS)
	$(PYTHON) view/parameters.py

# the view's gain, two-tone and wide decks at tt at the view testbench's step and at half of it;
# VIEW_STEPS="10p 8p" proposes other steps
VIEW_STEPS ?=
view-step: all venv
	$(PYTHON) scripts/view_step.py --jobs $(SWEEP_JOBS) --out $(SWEEP_DIR)/view_step $(VIEW_STEPS)

# the model's IIP3 beside the iip3 row of the last signoff run
model-iip3: venv
	$(PYTHON) scripts/model_iip3.py

# whole-mixer IIP2 with a 2 mV step on quad switch M1, extracted core, beside the model's
iip2-check: all venv
	$(PYTHON) scripts/iip2_check.py --out $(SWEEP_DIR)/iip2_check

# whole-mixer IIP2 at tt: the layout's own, from two runs without mismatch with and without the
# RF-to-LO couplings, and each of 8 mismatch samples less the first, beside the model's
iip2-spread: all venv
	$(PYTHON) scripts/iip2_spread.py --jobs $(SWEEP_JOBS) --out $(SWEEP_DIR)/iip2_spread

# the buffered macro's own IIP2 at tt, from two runs without mismatch with and without the
# RF-to-LO couplings, and its LO at the RF pins
iip2-lobuf: all venv
	$(PYTHON) scripts/iip2_lobuf.py --jobs $(SWEEP_JOBS) --out $(SWEEP_DIR)/iip2_lobuf

# doc/datasheet.md and its curves from the last signoff runs and doc/sweeps
datasheet: venv
	$(PYTHON) scripts/datasheet.py
