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

all: lock netlists

# copy the locked limits, or keep the committed copy where no shared lock lies beside the clone
lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ .; \
	else echo "lock: no ../shared/lock beside this clone, keeping the committed copy"; fi

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< build/netlist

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
twotone-tolerance: all venv
	$(PYTHON) scripts/twotone_tolerance.py
