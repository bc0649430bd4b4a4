# Fenmix build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= .venv/bin/python
export PYTHON
SIGNOFF ?= signoff
CORNERS := tt slow fast

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CHAR_DECKS := $(basename $(notdir $(wildcard char/*.sp)))

.PHONY: all lock netlists venv test signoff twotone twotone-tolerance clean $(CHAR_DECKS:%=char-%)
.PHONY: layout layout-png

all: lock netlists build/lvs/fenmix_core.spice layout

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

# draw the core in Magic and write build/layout/fenmix_core.gds
layout: build/layout/fenmix_core.gds
build/layout/fenmix_core.gds: layout/fenmix_core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/fenmix_core.tcl </dev/null
	test -s $@

# the drawn core's extraction, as sign-off makes it, for the sweeps that run outside sign-off
build/extracted/fenmix_core.spice: build/layout/fenmix_core.gds build/lvs/fenmix_core.spice signoff/fenmix_core.toml
	$(SIGNOFF) extract signoff/fenmix_core.toml fenmix_core
	test -s $@

# picture of the drawn core for the documents (KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: build/layout/fenmix_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/fenmix_core.gds doc/fenmix_core_layout.png

# install the Python packages into a folder of the project's own
venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# characterise one block deck at every corner
$(CHAR_DECKS:%=char-%): char-%: netlists venv
	@for corner in $(CORNERS); do scripts/char.sh char/$*.sp $$corner || exit 1; done

twotone: all venv
	$(SIGNOFF) sim signoff/fenmix.toml twotone --corner tt

signoff: all venv
	$(SIGNOFF) run signoff/fenmix.toml

clean:
	rm -rf build

# two-tone IM3 with reltol and the maximum step halved
twotone-tolerance: all venv build/extracted/fenmix_core.spice
	$(PYTHON) scripts/twotone_tolerance.py

# gain and IIP3 at slow and fast against 0 to 200 fF of coil terminal capacitance per side
COIL_JOBS ?= 6
.PHONY: coil-capacitance
coil-capacitance: all venv build/extracted/fenmix_core.spice
	$(PYTHON) scripts/coil_capacitance.py --jobs $(COIL_JOBS)
