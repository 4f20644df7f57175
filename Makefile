# gazflash

PYTHON ?= python3
CONFIG := signoff/gazflash.toml
CORNER ?= tt
BENCHES := ramp startup stress track slice decision memory cm calpath model model_noise model_offset selorder \
	direct_search calterm comparator_offset comparator_decision

.PHONY: all setup netlists layout picture tables sizes ramp $(addprefix sim-,$(BENCHES)) logic flow model plots \
	model-ranges direct-search calterm calterm-large pytest signoff test times clean

all: netlists

# Python packages, also for the interpreter that signoff runs post scripts on, which some machine
# images ship without numpy
setup: build/.setup

build/.setup: requirements.txt
	@echo "setup: installing the Python packages of requirements.txt"
	$(PYTHON) -m pip install -q -r requirements.txt
	@interpreter=$$(grep -o '/[^ ]*python3' "$$(readlink -f "$$(command -v signoff)")" | head -n 1); \
	if [ -z "$$interpreter" ]; then echo "setup: signoff's interpreter was not found" >&2; exit 1; fi; \
	if $$interpreter -c 'import numpy' 2>/dev/null; then echo "setup: $$interpreter has numpy"; \
	else echo "setup: installing numpy into $$interpreter"; $$interpreter -m pip install -q "numpy==2.3.5"; fi
	@mkdir -p build && touch $@

# generated netlists
netlists: cells/gazflash_analog.spice benches/preset_nominal.spice benches/preset_calibration.spice \
	benches/preset_search.spice benches/preset_rtl_select.spice

cells/gazflash_analog.spice: tools/make_top.py
	$(PYTHON) tools/make_top.py $@

benches/preset_nominal.spice: tools/trim_preset.py tools/make_top.py
	$(PYTHON) tools/trim_preset.py $@ --codes 0

benches/preset_calibration.spice: tools/trim_preset.py tools/make_top.py
	$(PYTHON) tools/trim_preset.py $@ --name gazflash_calpreset --calibration

benches/preset_search.spice: tools/trim_preset.py tools/make_top.py
	$(PYTHON) tools/trim_preset.py $@ --name gazflash_searchpreset --calibration --free 1,15

# calibration logic
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
RTL := rtl/gazflash_cal.sv

rtl/calibration_timing.svh: tools/make_timing.py benches/calibration_timing.spice
	$(PYTHON) tools/make_timing.py benches/calibration_timing.spice $@

# select lines of comparator 15 that the RTL drives at codes -5, 0 and +5
benches/preset_rtl_select.spice: benches/selorder_tb.sv $(RTL) rtl/calibration_timing.svh
	@mkdir -p build/selorder
	iverilog -g2012 -I rtl -o build/selorder/selorder.vvp benches/selorder_tb.sv $(RTL) $(CELL_MODELS)
	vvp -n build/selorder/selorder.vvp +out=$@

# drawn core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICE_SIZES := cells/tg_switch.spice cells/tap_selector.spice cells/ref_sampler.spice cells/ladder.spice

layout: build/layout/core.gds

build/layout/devices/.done: layout/devices.tcl $(DEVICE_SIZES)
	rm -rf build/layout/devices
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	touch $@

build/layout/core.gds: layout/core.py build/layout/devices/.done
	$(PYTHON) layout/core.py $@

picture: doc/core_layout.png

doc/core_layout.png: layout/picture.py build/layout/core.gds
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=$@

# device tables and sizing
tables: build/tables/.done

build/tables/.done: tools/device_tables.py
	$(PYTHON) tools/device_tables.py --out build/tables
	touch $@

sizes: tables
	$(PYTHON) tools/size_comparator.py
	$(PYTHON) tools/size_switches.py

# main job: the whole converter's ramp at the typical corner, both ranges
ramp: setup netlists layout
	@echo "ramp: whole converter at tt, both ranges, 256 clocks each, with progress at every eighth of the ramp"
	@signoff sim $(CONFIG) ramp --corner tt & job=$$!; \
	$(PYTHON) tools/follow_logs.py build/signoff/$(basename $(notdir $(CONFIG))).sim.ramp/spec/ramp $$job; \
	wait $$job

# one bench at one corner (make sim-slice CORNER=ss)
$(addprefix sim-,$(BENCHES)): sim-%: setup netlists layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

# calibration logic benches in Icarus, and the OpenROAD flow
logic: netlists
	bash benches/logic.sh

flow: netlists
	bash flow/flow.sh

# real-number model with its own transistor characterisation at one corner, both seeds
model: setup netlists layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 2

# datasheet plots from the ramp and model runs of the last signoff run
SPEC := build/signoff/$(basename $(notdir $(CONFIG)))/spec
plots:
	$(PYTHON) tools/datasheet_plots.py --ramp-small $(SPEC)/ramp/tt_range_0 --ramp-large $(SPEC)/ramp/tt_range_1 \
		--model $(SPEC)/model/ss_sample_1 --out doc

# offset and gain of the calibrated transfer in both ranges, from the model inputs of the last signoff run
model-ranges:
	for corner in tt ss ff; do \
		$(PYTHON) -m gazflash.model $(SPEC)/model/$${corner}_sample_1/params.json build/ranges/$$corner --ranges || exit 1; \
	done

# first-flip search through the calibration path on transistors, outside CI
direct-search: setup netlists layout
	signoff sim $(CONFIG) direct_search --corner tt --at under_test=1,15 --out build/direct/tt
	signoff sim $(CONFIG) direct_search --corner ss --at under_test=15 --out build/direct/ss

# calibration term of comparators 1 and 15 from their decisions through both paths, outside CI
calterm: setup netlists layout
	signoff sim $(CONFIG) calterm --corner tt,ss,ff --at under_test=1,15 --out build/calterm

# the same in the large range, with a window for its larger terms
calterm-large: setup netlists layout
	signoff sim $(CONFIG) calterm --corner tt,ss,ff --at under_test=1,15 --at range_sync=1 --at cal_window=0.016 \
		--at cal_centre=0.006 --out build/calterm_large

# tests
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

test: setup netlists pytest signoff times

times:
	$(PYTHON) tools/bench_times.py build/signoff/gazflash/spec build/signoff/core/spec

clean:
	rm -rf build
