PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test unit signoff pending gmid oppoint trimlaw pdnodes corners crossed readme datasheet experiment clean

# main job: sizing tables, operating points, sign-off, README table, trim yield and datasheet plots
all: gmid oppoint trimlaw pdnodes corners signoff readme yield datasheet

# README test command: unit tests, sign-off on every configuration, Magic's DRC, open items
test: unit signoff magic-drc pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: build
	@for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).log; \
		tail -n 1 build/$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py

oppoint:
	$(PYTHON) tools/oppoint.py --corner tt

trimlaw:
	$(PYTHON) tools/trimlaw.py --corner tt

# every inner node in power-down, and the device that must hold it
pdnodes:
	$(PYTHON) tools/pdnodes.py --corner tt
	$(PYTHON) tools/pdnodes.py --corner slow_cold
	$(PYTHON) tools/pdnodes.py --corner fast_hot

# every bench at every corner without mismatch
corners: layout
	tools/corners.sh

# the benches once at crossings of the specification's ranges, outside CI
crossed: layout
	tools/crossed.sh

readme:
	$(PYTHON) tools/readme_table.py

# datasheet curves in doc/datasheet and the tables of the datasheet and the model note, from the last sign-off run
datasheet:
	build/venv/bin/python tools/datasheet.py
	$(PYTHON) tools/characteristics.py

# start-up of the symmetric-pair copy, 20 samples at tt
experiment:
	rm -rf build/experiment && mkdir -p build/experiment/symmetric
	cp -r ip benches tools model signoff tests build/experiment/symmetric/
	cd build/experiment/symmetric && patch -p1 < tests/cases/symmetric_pair.patch
	cd build/experiment/symmetric && signoff sim signoff/cockcrowref.toml startup --corner tt | tee ../symmetric_startup.log
	cd build/experiment/symmetric && signoff sim signoff/cockcrowref.toml powerup --corner tt | tee ../symmetric_powerup.log

# trim yield of the model, 1000 draws at each corner, recorded in doc/trim_yield.rst
.PHONY: yield
yield: build
	$(PYTHON) tools/trim_yield.py

# error budget by sensitivity at each corner, checked against the trim bench's samples at tt
# the budget reads the schematics, so the bench runs on them too; signoff sim exits non-zero while a row
# is missed, so budget.py checks each sample's figures itself
.PHONY: budget
budget: build
	mkdir -p build/budget
	-signoff sim signoff/cockcrowref.toml trim --corner tt --schematic -j 2 --out build/budget/trimbench_tt > build/budget/trimbench_tt.log
	$(PYTHON) tools/budget.py --corner tt --bench build/budget/trimbench_tt
	$(PYTHON) tools/budget.py --corner slow_cold
	$(PYTHON) tools/budget.py --corner fast_hot
	$(PYTHON) tools/budget.py --doc

clean:
	rm -rf build

build:
	mkdir -p build

# drawn core, amplifier, trim, buffer and enable: the kit's PCells one at a time, then the gdstk script
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: blocks layout
blocks: build
	$(PYTHON_EXE) layout/pcells.py
	build/venv/bin/python layout/draw.py

# the macro assembled from the five blocks, with its LEF abstract
layout: blocks
	build/venv/bin/python layout/top.py
signoff: layout

# the layout pictures in doc/, from the built GDS
.PHONY: layout-figures
layout-figures: layout
	klayout -zz -r layout/figure.py

# Magic's full DRC on the five blocks and the top; errors pass only inside kit cells, within the
# rules and counts that each kit cell gives bare in the same run; a listed GDS that is missing fails
MAGIC_DRC_CELLS := cockcrowref_core cockcrowref_amp cockcrowref_trim cockcrowref_buffer cockcrowref_enable cockcrowref
.PHONY: magic-drc
magic-drc: layout
	build/venv/bin/python layout/magic_drc.py $(MAGIC_DRC_CELLS:%=build/layout/%.gds)
