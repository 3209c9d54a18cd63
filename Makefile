# sinh_bandpass

SHELL := /bin/bash
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/sinh_bandpass.toml
CORNER ?= tt
BENCH ?= levels
SAMPLES ?= 0

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists sim test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and one undo buffer in memory to
# netlist several schematics in a row without dropping a run
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -v tests

signoff: netlists
	signoff run $(CONFIG)
