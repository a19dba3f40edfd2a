# ==============================================================================
# Makefile    Netlist, layout, sign-off and test targets
# ==============================================================================

PYTHON  ?= python3
CELLS   := neuron ring_bias pulse_ring
LAYOUTS := neuron ring_bias pulse_ring
CONFIG  := signoff/pulse_ring.toml

SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
SOURCES    := xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym)

# The LVS netlist makes the top level a .subckt with the schematic's ports
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x \
          --tcl 'set undo_type memory; set lvs_netlist 1'

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.NOTPARALLEL:
.PHONY: all install netlists layout extract signoff test lock clean

all: install netlists layout signoff

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

install:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem may exit 1 when $HOME/.xschem is missing
build/xschem/%.spice: xschem/%.sch $(SOURCES)
	test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	mkdir -p "$$HOME/.xschem" build/xschem
	$(XSCHEM) -o build/xschem $<
	grep -qw '^\.subckt $*' $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

# A cell that places others reads them from build/mag, so LAYOUTS lists it
# after them
layout: netlists
	for cell in $(LAYOUTS); do $(PYTHON) -m amaxon.build $$cell; done

# Extracted netlists, read by the hand-calculation tests
extract: layout
	signoff extract $(CONFIG) $(LAYOUTS)
	$(PYTHON) -m amaxon.census $(LAYOUTS:%=build/extracted/%.spice)

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

test: install extract
	$(PYTHON) -m pytest -q tests

# Locked specification, not run by CI
# The locked folders are read-only and are made writable on copy, so that the
# project can add its own files beside the limits.
lock:
	rsync -rl --chmod=Du+w --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
