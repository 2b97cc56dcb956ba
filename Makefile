# hilock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
CELLS := rx_term la_stage dec_pair dly_line vco cml2cmos pd cp lpf deser bias pfd cp_ref div4
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(CELLS),$(basename $(notdir $(wildcard cells/*.sch)))))
CONFIG := signoff/hilock.toml
CORNER ?= tt_27C_1v80

.PHONY: all netlists channel venv test signoff lane bench-% refloop-run clean

all: netlists channel

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# channel netlist from its RLGC description
channel: channel/channel.spice

channel/channel.spice: channel/gen_channel.py | venv
	$(PYTHON) channel/gen_channel.py -o $@

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

lane: bench-lane

# reference loop from preset release, transistor clock path at the typical corner, about 30 CPU minutes
refloop-run: netlists | venv
	$(PYTHON) benches/refloop.py --stop-us 15

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
