# hilock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
CELLS := rx_term la_stage dec_pair dly_line vco cml2cmos pd cp lpf deser bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(CELLS),$(basename $(notdir $(wildcard cells/*.sch)))))
CONFIG := signoff/hilock.toml
CORNER ?= tt_27C_1v80

.PHONY: all netlists channel venv test signoff lane bench-% clean model-params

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

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# model parameter sets of the three corners, from the block measurements
MODEL_CORNERS ?= tt_27C_1v80 ss_95C_1v71 ff_n40C_1v89
JOBS ?= 2

model-params: all
	@mkdir -p build/model_params
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "blocks"\ncommand = "$(PYTHON) benches/blocks.py --jobs $(JOBS)"\ncell = [%s]\n' \
	  "$$(printf '"%s", ' $(CELLS) | sed 's/, $$//')"; } > build/model_params/hilock.toml
	for corner in $(MODEL_CORNERS); do \
	  signoff sim build/model_params/hilock.toml blocks --corner $$corner --out build/model_params/$$corner || exit 1; \
	  cp build/model_params/$$corner/spec/blocks/$$corner/params.txt tests/cases/model_params_$$corner.txt || exit 1; \
	done
