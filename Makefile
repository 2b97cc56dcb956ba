# hilock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
CELLS := rx_term la_stage dec_pair dly_line vco cml2cmos pd cp lpf deser bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(CELLS),$(basename $(notdir $(wildcard cells/*.sch)))))
CONFIG := signoff/hilock.toml
CORNER ?= tt_27C_1v80

.PHONY: all netlists channel venv test signoff lane bench-% clean model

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

# lane model around the logic and the C training
MODEL := build/model/hilock_model
MODEL_SOURCES := model/hilock_model_pkg.sv $(sort $(wildcard rtl/*.sv)) train/hilock_bus.sv model/hilock_model.sv
MODEL_DEPENDS := $(MODEL_SOURCES) $(wildcard model/*.svh rtl/*.svh train/*.c train/*.h)

model: $(MODEL)

$(MODEL): $(MODEL_DEPENDS)
	@mkdir -p build/model
	verilator --binary --timing -j 2 -O2 --top-module hilock_model --timescale-override 1ps/1fs \
	  -Wno-fatal -Wno-lint -Wno-style -Imodel -Irtl -Itrain --Mdir build/model/obj -o hilock_model \
	  -CFLAGS "-O2 -I$(CURDIR)/train" $(MODEL_SOURCES) $(wildcard train/*.c)
	cp build/model/obj/hilock_model $@

test: all model
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

lane: bench-lane

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
