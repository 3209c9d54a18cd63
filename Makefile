# sinh_bandpass

SHELL := /bin/bash
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG := signoff/sinh_bandpass.toml
CORNER ?= tt
BENCH ?= levels
SAMPLES ?= 0

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout model extract picture sim test signoff crossings long-read fit sweep burst response hold datasheet clean

all: netlists layout model

netlists: $(NETLISTS)

# xschem needs its own folder under HOME and one undo buffer in memory to
# netlist several schematics in a row without dropping a run
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# the behavioural model, compiled by OpenVAF for ngspice's OSDI
model: build/model/sinh_bandpass.osdi

build/model/sinh_bandpass.osdi: model/sinh_bandpass.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

# the drawn core: one Magic script places and wires every device
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

extract: netlists layout
	signoff extract signoff/core.toml core

# the committed picture of the layout, made with KLayout's Python module
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# crossings of the ranges, outside CI; figures go into doc/crossings.rst
CROSSINGS := slow_cold,fast_hot_low,ss_rc_low,ff_rc_high

crossings: netlists layout
	signoff sim crossings/crossings.toml ota_gl ota_gh sinh_gm input_switch trim_dac bias_mirror buffer stability \
		--corner $(CROSSINGS) --schematic --out build/crossings/blocks
	signoff sim crossings/crossings.toml ac levels --corner fast_hot_low --schematic --out build/crossings/channel
	signoff sim crossings/crossings.toml levels levels_fcode1 levels_fcode7 levels_retrim --corner fast_cold_high \
		--out build/crossings/release

# the levels bench with a 40-period held-state tone against its 15-period
# read, on three mismatch samples at every corner, outside CI
long-read: netlists layout
	signoff sim $(CONFIG) levels levels_long --corner tt,ss_cold,ff_hot --samples 3 --out build/long-read

# the model's parameters at the three corners, with the transistors' curves
FIT := build/model/fit/spec/model

fit: $(FIT)/tt/model/parameters.txt

$(FIT)/tt/model/parameters.txt: $(NETLISTS) build/layout/core.gds build/model/sinh_bandpass.osdi sinh_bandpass/model.py
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out build/model/fit

# long records on the model, outside CI
sweep: fit
	$(PYTHON) -m sinh_bandpass.records sweep --fit $(FIT) --out build/sweep

burst: fit
	$(PYTHON) -m sinh_bandpass.records burst --fit $(FIT) --out build/burst

# the channel's response at every fcode, outside CI
response: netlists layout
	signoff sim $(CONFIG) response --corner tt,ss_cold,ff_hot --out build/response

# a 0.5 Vpp tone held for 300 periods at every corner, outside CI
hold: netlists layout
	signoff sim $(CONFIG) sustain --corner tt,ss_cold,ff_hot --out build/hold
	$(PYTHON) -m sinh_bandpass.sustain build/hold/spec/sustain build/hold

# the datasheet's plots and tables from the sign-off and model runs
datasheet:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -v tests

signoff: netlists layout model
	signoff run signoff/core.toml
	signoff run $(CONFIG)
