# gazflash

PYTHON ?= python3
CONFIG := signoff/gazflash.toml
CORNER ?= tt
BENCHES := ramp startup stress track slice decision cm calpath comparator_offset comparator_decision

.PHONY: all netlists tables sizes ramp $(addprefix sim-,$(BENCHES)) pytest signoff test times clean

all: netlists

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
ramp: netlists
	signoff sim $(CONFIG) ramp --corner tt

# one bench at one corner (make sim-slice CORNER=ss)
$(addprefix sim-,$(BENCHES)): sim-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

# tests
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: netlists pytest signoff times

times:
	$(PYTHON) tools/bench_times.py build/signoff/gazflash/spec

clean:
	rm -rf build
