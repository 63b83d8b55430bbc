PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
CORNER ?= TT
FLAVOUR ?= L
CELLS ?= lists/hot.txt
SAMPLE := lists/first.txt
SS = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.cli -j $(JOBS)
BASE_LIB = base/$(FLAVOUR)/shallowsupply_$(FLAVOUR)_$(CORNER)_base.lib

.PHONY: flow fit base base-rewrite unit check-devices pending-gate sample test signoff clean

flow: fit
	$(SS) characterise --cells $(CELLS) --flavour $(FLAVOUR) --corner $(CORNER) -o base/$(FLAVOUR)

fit:
	$(SS) fit-devices --flavours R L SL --corner $(CORNER)

sample: fit
	$(SS) characterise --cells $(SAMPLE) --flavour L --corner TT -o base/L

# rewrite the merged library from its parsed tree, as the writer fault needs
base-rewrite:
	$(SS) write $(BASE_LIB) -o base/$(FLAVOUR)
	$(MAKE) -C base/$(FLAVOUR)

unit:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests

check-devices: fit
	$(SS) check-devices --corner $(CORNER)

pending-gate:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.pending signoff/pending

test: pending-gate unit sample check-devices

signoff:
	signoff run signoff/base.toml

clean:
	rm -rf build base low
