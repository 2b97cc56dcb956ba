# hilock build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON := .venv/bin/python
CELLS := rx_term la_stage la_offset dec_pair ck_replica dly_line vco cml2cmos pd cp lpf deser bias pfd cp_ref div4 sigdet
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIG := signoff/hilock.toml
CORNER ?= tt_27C_1v80

.PHONY: all netlists channel venv test signoff lane bench-% lane-supply-step lane-settled refloop-run crossed margin-scan clean rtl train logic-test reset-test replay model model-params layout layout-png jitter-budget cpu-table flow flow-png sense-scan la-offset ring-noise jitter-plots

all: netlists channel rtl train model layout

# xschem netlists of the leaf cells
netlists: $(NETLISTS) build/xschem/cml2cmos.sub.spice

build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# converters as a plain subcircuit for the decision pair's own bench, with the lines that xschem comments out restored
build/xschem/cml2cmos.sub.spice: build/xschem/cml2cmos.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# stop on a cell without its schematic, rather than leave it to signoff
cells/%.sch:
	$(error no schematic $@ for the cell $* in CELLS)

# decision pair layout, drawn by a Magic script with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dec_pair.gds

build/layout/dec_pair.gds: layout/dec_pair.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dec_pair.tcl < /dev/null > build/layout/dec_pair.log 2>&1 \
	  || (tail -20 build/layout/dec_pair.log; exit 1)
	@test -s $@ || (tail -20 build/layout/dec_pair.log; exit 1)

# picture of the layout, with the klayout module of PYTHON_EXE
PYTHON_EXE ?= python3

layout-png: doc/img/dec_pair_layout.png

doc/img/dec_pair_layout.png: build/layout/dec_pair.gds python/hilock/layout_png.py
	@mkdir -p doc/img
	$(PYTHON_EXE) python/hilock/layout_png.py $< $@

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
	verilator --binary --timing --no-sched-zero-delay --x-initial-edge -j 2 -O2 --top-module hilock_model --timescale-override 1ps/1fs \
	  -Wno-lint -Wno-style -Imodel -Irtl -Itrain --Mdir build/model/obj -o hilock_model \
	  -CFLAGS "-O2 -I$(CURDIR)/train" $(MODEL_SOURCES) $(TRAIN_C) > build/model/build.log 2>&1 \
	  || (tail -30 build/model/build.log; exit 1)
	cp build/model/obj/hilock_model $@

test: all logic-test reset-test
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

lane: bench-lane

# the main configuration with one more lane bench: name, the lane bench's options, its bound in minutes
lane_config = { cat $(CONFIG); printf '\n[[bench]]\nname = "$(1)"\ncommand = "$(PYTHON) benches/lane.py $(2)"\ncell = [%s]\nminutes = $(3)\n' \
	  "$$(printf '"%s", ' $(CELLS) | sed 's/, $$//')"; }

# transistor lane at the slow corner with vdd stepped down by 50 mV after it has settled, 30 to 40 CPU minutes, outside CI
STEP_CORNER ?= ss_95C_1v71

lane-supply-step: all
	@mkdir -p build/lane_supply_step
	$(call lane_config,lane_step,--supply-step,150) > build/lane_supply_step/hilock.toml
	signoff sim build/lane_supply_step/hilock.toml lane_step --corner $(STEP_CORNER) --out build/lane_supply_step/$(STEP_CORNER)

# transistor lane at the fast corner with 1000 settling bits in place of 240, so that the loop's slow pole (the
# filter's zero) has decayed further before the compared bits, about 60 CPU minutes, outside CI
SETTLED_CORNER ?= ff_n40C_1v89
SETTLED_BITS ?= 1000

lane-settled: all
	@mkdir -p build/lane_settled
	$(call lane_config,lane_settled,--settle-bits $(SETTLED_BITS),240) > build/lane_settled/hilock.toml
	signoff sim build/lane_settled/hilock.toml lane_settled --corner $(SETTLED_CORNER) --out build/lane_settled/$(SETTLED_CORNER)

# reference loop from preset release, transistor clock path at the typical corner, about 30 CPU minutes
refloop-run: netlists model | venv
	$(PYTHON) benches/refloop.py --stop-us 15

signoff: all
	signoff run $(CONFIG)

# every block bench at the crossed corners, outside CI
CROSSED_BENCHES := term cp cpref lpf bias la conv deser pfd div4 delay vco pd dec
CROSSED_CORNERS := ss_n40C_1v71 ff_95C_1v71 ss_95C_1v71_rclow ff_n40C_1v89_rchigh

crossed: netlists channel
	@mkdir -p build/crossed
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    echo "crossed: $$bench at $$corner"; \
	    signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	    grep '^row ' build/crossed/$$bench.$$corner.log || { echo "crossed: $$bench at $$corner printed no row"; status=1; }; \
	    ! grep -q '^row .*, \(missed\|not measured\)' build/crossed/$$bench.$$corner.log || status=1; \
	  done; \
	done; \
	exit $$status

# clock phase scans of the margin bench at three corners and their plot, outside CI
MARGIN_CORNERS := tt_27C_1v80 ss_95C_1v71 ff_n40C_1v89

margin-scan: netlists channel layout | venv
	@mkdir -p build/margin_scan doc/img
	for corner in $(MARGIN_CORNERS); do \
	  signoff sim $(CONFIG) margin --corner $$corner --out build/margin_scan/$$corner || exit 1; \
	done
	PYTHONPATH=python $(PYTHON) -m hilock.marginplot -o doc/img/margin_scan.png \
	  --title "Errors against clock phase: la (schematic), dec_pair (extracted), 254 bits a phase" \
	  $(foreach corner,$(MARGIN_CORNERS),build/margin_scan/$(corner)/spec/margin/$(corner)/margin_scan_$(corner).csv)

# jitter budget from the model, margin and lane runs of the last signoff run, or of the folders in JITTER_RUNS
JITTER_RUNS ?= build/signoff/hilock
JITTER_CORNERS ?= ss_95C_1v71
JITTER_OPTIONS ?= --lane

jitter-budget: | venv
	PYTHONPATH=python $(PYTHON) -m hilock.jitter_budget $(JITTER_RUNS) $(JITTER_OPTIONS) \
	  $(foreach corner,$(JITTER_CORNERS),--corner $(corner))

# lowest launched swing with every mismatch sample of the sense bench error-free, outside CI
SENSE_LOW ?= 5
SENSE_STEPS ?= 5

sense-scan: netlists channel layout | venv
	PYTHONPATH=python $(PYTHON) -m hilock.sensescan --config $(CONFIG) --out build/sense_scan --cores $(JOBS) \
	  --low $(SENSE_LOW) --high 60 --steps $(SENSE_STEPS)

# residual offset of the amplifier over mismatch samples of the la bench, for the model, outside CI
LA_OFFSET_SAMPLES ?= 40

la-offset: netlists | venv
	rm -rf build/la_offset
	signoff sim $(CONFIG) la --corner tt_27C_1v80 --samples $(LA_OFFSET_SAMPLES) -j $(JOBS) --out build/la_offset
	PYTHONPATH=python $(PYTHON) -m hilock.laoffset build/la_offset/spec/la --corner tt_27C_1v80 -o model/la_offset.txt

# CPU time of every bench run of the last signoff runs, or of the folders in CPU_RUNS
CPU_RUNS ?= build/signoff/hilock build/signoff/hilock_crossed build/signoff/hilock_dec

cpu-table:
	PYTHONPATH=python python3 -m hilock.cputable $(CPU_RUNS)

clean:
	rm -rf build

# Logic: lint, Icarus compile and synthesis
RTL := $(sort $(wildcard rtl/*.sv))
TRAIN_C := train/train.c train/train_dpi.c
TRAIN_H := train/train.h train/hilock_regs.h

rtl: build/rtl/lint.ok build/rtl/synth.log

build/rtl/lint.ok: $(RTL) rtl/hilock_regs.svh train/hilock_bus.sv
	@mkdir -p build/rtl
	verilator --lint-only -Wall -Irtl --top-module hilock_ctrl $(RTL)
	verilator --lint-only -Wall --timing train/hilock_bus.sv
	iverilog -g2012 -Irtl -o build/rtl/hilock_ctrl.vvp $(RTL)
	touch $@

SYNTH_SCRIPT := read_slang --single-unit -DSYNTHESIS -I rtl $(RTL) --top hilock_ctrl; synth -top hilock_ctrl; \
	check -assert; stat; write_verilog -noattr build/rtl/hilock_ctrl_synth.v

build/rtl/synth.log: $(RTL) rtl/hilock_regs.svh
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l $@.tmp -p '$(SYNTH_SCRIPT)'
	mv $@.tmp $@
	@grep -E '^ +[0-9]+ +cells$$' $@ | tail -1

# Training: C and C++ compiles, and the register header against the RTL's
train: build/train/train.o build/train/train_dpi.o build/train/regs.ok

build/train/%.o: train/%.c $(TRAIN_H)
	@mkdir -p build/train
	gcc -std=gnu11 -O2 -Wall -Wextra -Werror -c $< -o $@
	g++ -x c++ -O2 -Wall -Wextra -Werror -fsyntax-only $<

build/train/regs.ok: rtl/hilock_regs.svh train/hilock_regs.h train/gen_regs.py
	@mkdir -p build/train
	python3 train/gen_regs.py rtl/hilock_regs.svh -o build/train/hilock_regs.h
	cmp build/train/hilock_regs.h train/hilock_regs.h
	touch $@

# Logic testbench on a behavioural lane
build/logic_tb/tb_hilock: $(RTL) rtl/hilock_regs.svh train/hilock_bus.sv $(TRAIN_C) $(TRAIN_H) tests/logic/tb_hilock.sv
	@mkdir -p build/logic_tb
	verilator --binary --timing --x-initial-edge -j 1 -Wno-fatal -Wno-TIMESCALEMOD -Irtl --top-module tb_hilock \
		-Mdir build/logic_tb -o tb_hilock $(RTL) train/hilock_bus.sv tests/logic/tb_hilock.sv \
		$(TRAIN_C) -CFLAGS -I$(CURDIR)/train > build/logic_tb/build.log 2>&1 \
		|| (tail -30 build/logic_tb/build.log; exit 1)

logic-test: build/logic_tb/tb_hilock
	sh tests/logic/run_cases.sh build/logic_tb/tb_hilock

# Reset test in Icarus, and the same test on a copy with a reset bug
reset-test: rtl
	sh tests/logic/reset_test.sh
	sh tests/logic/reset_bug_test.sh

# Replay of recorded lane bytes: make replay BYTES=file
replay:
	@test -n "$(BYTES)" || (echo "replay: give BYTES=file" >&2; exit 1)
	PYTHONPATH=python python3 -m hilock.replay $(BYTES)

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

# Logic through the kit's stock OpenROAD flow, timed at the slow and fast corners; NUM_CORES defaults to 2
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# picture of the routed logic, from the GDS that make flow left
FLOW_GDS := build/flow/results/sky130hd/hilock/base/6_final.gds

flow-png:
	@test -s $(FLOW_GDS) || (echo "flow-png: no $(FLOW_GDS), run make flow first" >&2; exit 1)
	@mkdir -p doc/img
	$(PYTHON_EXE) python/hilock/layout_png.py $(FLOW_GDS) doc/img/hilock_ctrl_layout.png 800

# Ring phase noise from its devices at the three corners, into the model's noise file, outside CI.
# Each corner is one ngspice run at a time; RING_NOISE_JOBS corners run side by side.
RING_NOISE_CORNERS := tt_27C_1v80 ss_95C_1v71 ff_n40C_1v89
RING_NOISE_JOBS ?= $(shell nproc)

ring-noise: netlists model | venv
	@mkdir -p build/ring_noise
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "ring_noise"\ncommand = "$(PYTHON) benches/ring_noise.py"\ncell = [%s]\nminutes = 120\n' \
	  "$$(printf '"%s", ' $(CELLS) | sed 's/, $$//')"; } > build/ring_noise/hilock.toml
	printf '%s\n' $(RING_NOISE_CORNERS) | xargs -P $(RING_NOISE_JOBS) -I CORNER sh -c \
	  'echo "ring-noise: CORNER"; signoff sim build/ring_noise/hilock.toml ring_noise --corner CORNER --out build/ring_noise/CORNER \
	  > build/ring_noise/CORNER.log 2>&1 || { tail -20 build/ring_noise/CORNER.log; exit 1; }'
	PYTHONPATH=python $(PYTHON) -m hilock.phasenoise -o model/vco_noise.txt \
	  --generator "benches/ring_noise.py through make ring-noise at commit $$(git rev-parse --short HEAD)" \
	  $(foreach corner,$(RING_NOISE_CORNERS),build/ring_noise/$(corner)/spec/ring_noise/$(corner)/ring_noise.txt)

# Jitter transfer and tolerance plots of the datasheet from model bench runs at the three corners, outside CI
PLOT_CORNERS := tt_27C_1v80 ss_95C_1v71 ff_n40C_1v89
PLOT_RUNS ?= build/model_runs

jitter-plots: all | venv
	@mkdir -p $(PLOT_RUNS) doc/img
	for corner in $(PLOT_CORNERS); do \
	  test -d $(PLOT_RUNS)/$$corner/spec/model/$$corner || \
	    signoff sim $(CONFIG) model --corner $$corner --out $(PLOT_RUNS)/$$corner || exit 1; \
	done
	PYTHONPATH=python $(PYTHON) -m hilock.jitterplot --output doc/img \
	  $(foreach corner,$(PLOT_CORNERS),$(PLOT_RUNS)/$(corner)/spec/model/$(corner))
