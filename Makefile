# gazflash

PYTHON ?= python3
CONFIG := signoff/gazflash.toml
CORNER ?= tt
BENCHES := ramp startup stress track slice decision cm calpath comparator_offset comparator_decision

.PHONY: all setup netlists tables sizes ramp $(addprefix sim-,$(BENCHES)) pytest signoff test times clean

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
netlists: cells/gazflash_analog.spice benches/preset_nominal.spice benches/preset_calibration.spice

cells/gazflash_analog.spice: tools/make_top.py
	$(PYTHON) tools/make_top.py $@

benches/preset_nominal.spice: tools/trim_preset.py tools/make_top.py
	$(PYTHON) tools/trim_preset.py $@ --codes 0

benches/preset_calibration.spice: tools/trim_preset.py tools/make_top.py
	$(PYTHON) tools/trim_preset.py $@ --name gazflash_calpreset --calibration

# device tables and sizing
tables: build/tables/.done

build/tables/.done: tools/device_tables.py
	$(PYTHON) tools/device_tables.py --out build/tables
	touch $@

sizes: tables
	$(PYTHON) tools/size_comparator.py
	$(PYTHON) tools/size_switches.py

# main job: the whole converter's ramp at the typical corner, both ranges
ramp: setup netlists
	@echo "ramp: whole converter at tt, both ranges, 256 clocks each, with progress at every eighth of the ramp"
	@signoff sim $(CONFIG) ramp --corner tt & job=$$!; \
	$(PYTHON) tools/follow_logs.py build/signoff/$(basename $(notdir $(CONFIG))).sim.ramp/spec/ramp $$job; \
	wait $$job

# one bench at one corner (make sim-slice CORNER=ss)
$(addprefix sim-,$(BENCHES)): sim-%: setup netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

# tests
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	signoff run $(CONFIG)

test: setup netlists pytest signoff times

times:
	$(PYTHON) tools/bench_times.py build/signoff/gazflash/spec

clean:
	rm -rf build
