PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test unit signoff pending gmid oppoint trimlaw corners readme experiment clean

# main job: sizing tables, operating points, sign-off, README table
all: gmid oppoint trimlaw corners signoff readme

# README test command: unit tests, sign-off on every configuration, open items
test: unit signoff pending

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

# every bench at every corner without mismatch
corners:
	tools/corners.sh

readme:
	$(PYTHON) tools/readme_table.py

# start-up of the symmetric-pair copy, 20 samples at tt
experiment:
	rm -rf build/experiment && mkdir -p build/experiment/symmetric
	cp -r ip benches tools model signoff tests build/experiment/symmetric/
	cd build/experiment/symmetric && patch -p1 < tests/cases/symmetric_pair.patch
	cd build/experiment/symmetric && signoff sim signoff/cockcrowref.toml startup --corner tt | tee ../symmetric_startup.log
	cd build/experiment/symmetric && signoff sim signoff/cockcrowref.toml powerup --corner tt | tee ../symmetric_powerup.log

clean:
	rm -rf build

build:
	mkdir -p build
