PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
CORNER ?= TT
FLAVOUR ?= L
CELLS ?= lists/hot.txt
SAMPLE := lists/first.txt
ALPHA ?= 0.4
LOW = low/$(FLAVOUR)/a$(shell printf %.2f $(ALPHA))
SS = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.cli -j $(JOBS)
BASE_LIB = base/$(FLAVOUR)/shallowsupply_$(FLAVOUR)_$(CORNER)_base.lib

.PHONY: flow fit base base-rewrite unit check-devices pending-gate sample test signoff clean arcs low scale-check \
	check-arcs check-left-out check-corners corners

flow: fit
	$(SS) characterise --cells $(CELLS) --flavour $(FLAVOUR) --corner $(CORNER) -o base/$(FLAVOUR)

fit:
	$(SS) fit-devices --flavours R L SL --corner $(CORNER)

sample: fit
	$(SS) characterise --cells $(SAMPLE) --flavour L --corner TT -o base/L

arcs:
	$(SS) fit-arcs base/$(FLAVOUR) --corner $(CORNER)

low: arcs
	$(SS) scale base/$(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) -o $(LOW)
	$(SS) spread $(LOW) --vs-spice

# the scaling step alone from the cached fits, for the R_ch fault
scale-check:
	$(SS) scale base/$(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) -o build/scale-check/$(FLAVOUR)

corners:
	$(SS) corners --flavour $(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) --cells $(SAMPLE)

check-corners:
	$(SS) corners --flavour $(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) --cells $(SAMPLE) --check

check-arcs:
	$(SS) check-arcs --flavour $(FLAVOUR) --corner $(CORNER)

check-left-out:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.spread.listing $(LOW)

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

test: pending-gate unit sample check-devices low check-arcs check-left-out check-corners

signoff:
	signoff run signoff/base.toml
	signoff run signoff/low_L.toml

clean:
	rm -rf build base low
