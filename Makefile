# hilock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
CELLS := rx_term la_stage dec_pair dly_line vco cml2cmos pd cp lpf deser bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(filter $(CELLS),$(basename $(notdir $(wildcard cells/*.sch)))))
CONFIG := signoff/hilock.toml
CORNER ?= tt_27C_1v80

.PHONY: all netlists channel venv test signoff lane bench-% crossed clean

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

# every block bench at the crossed corners, outside CI
CROSSED_BENCHES := term cp lpf bias la conv deser delay vco pd dec
CROSSED_CORNERS := ss_n40C_1v71 ff_95C_1v71 ss_95C_1v71_rclow ff_n40C_1v89_rchigh

crossed: all
	@mkdir -p build/crossed
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    echo "crossed: $$bench at $$corner"; \
	    signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	    grep '^row ' build/crossed/$$bench.$$corner.log || { echo "crossed: $$bench at $$corner printed no row"; status=1; }; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
