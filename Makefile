PYTHON ?= .venv/bin/python
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for its tools, so the CPUs are counted without it
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CORNER ?= TT
FLAVOUR ?= L
CELLS ?= lists/hot.txt
SAMPLE := lists/ci.txt
LOW_CELLS := lists/low.txt
OTHER_CELLS := lists/mapping.txt
ALPHA ?= 0.4
FLAVOURS := R L SL
LOW = low/$(FLAVOUR)/a$(shell printf %.2f $(ALPHA))
LOW_BASE = build/low_base/$(FLAVOUR)
SS = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.cli -j $(JOBS)
MERGED = shallowsupply_$(CORNER)_base
MERGED_FLAVOUR = shallowsupply_$(FLAVOUR)_$(CORNER)_base

.PHONY: flow release fit sample merge base-rewrite unit check-devices pending-gate test signoff clean arcs low \
	refit check-arcs check-left-out check-corners corners map map-base map-one release-low low-R low-SL sl-corner round-trip paths \
	states

FLOW = flow/$(FLAVOUR)
FLOW_LOW = $(FLOW)/a$(shell printf %.2f $(ALPHA))
FLOW_LIBRARY = $(FLOW_LOW)/shallowsupply_$(FLAVOUR)_$(CORNER)_a$(shell printf %.2f $(ALPHA)).lib

# the whole chain for every cell of CELLS in one flavour, ending with the validated library at ALPHA
flow: fit
	$(SS) characterise --cells $(CELLS) --flavour $(FLAVOUR) --corner $(CORNER) -o $(FLOW)/base
	$(SS) fit-arcs $(FLOW)/base --corner $(CORNER)
	$(SS) scale $(FLOW)/base --alpha $(ALPHA) --corner $(CORNER) -o $(FLOW_LOW)
	$(SS) spread $(FLOW_LOW) --vs-spice
	@echo "flow: base library $(FLOW)/base/$(MERGED_FLAVOUR).lib"
	@test -f $(FLOW_LIBRARY) || { echo "flow: the corner was left out, see $(FLOW_LOW)/left_out.txt" >&2; exit 1; }
	@echo "flow: validated scaled library $(FLOW_LIBRARY), report $(FLOW_LOW)/spread/report.md"

# every cell of the specification in every flavour, merged, then each flavour scaled to each release alpha,
# validated, and all of it signed off
RELEASE_ALPHAS := 0.4 0.85
COMMIT = $(shell git rev-parse --short=12 HEAD)
RELEASE_RUN = make release on $(COMMIT)
RELEASE_LOW = $(foreach flavour,$(FLAVOURS),$(foreach alpha,$(RELEASE_ALPHAS),release/low/$(flavour)/a$(shell printf %.2f $(alpha))))
RELEASE_CONFIGS = signoff/release.toml $(foreach flavour,$(FLAVOURS),$(foreach alpha,$(RELEASE_ALPHAS),\
	signoff/release_low_$(flavour)_a$(subst .,p,$(shell printf %.2f $(alpha))).toml))

release: fit
	for flavour in $(FLAVOURS); do \
	  $(SS) characterise --cells $(CELLS) --flavour $$flavour --corner $(CORNER) -o release/$$flavour || exit 1; \
	done
	$(SS) merge $(foreach flavour,$(FLAVOURS),release/$(flavour)) -o release/all --name $(MERGED)
	status=0; \
	for flavour in $(FLAVOURS); do $(MAKE) --no-print-directory release-low FLAVOUR=$$flavour || status=1; done; \
	$(SS) spread $(RELEASE_LOW) --run "$(RELEASE_RUN)" || status=1; \
	for config in $(RELEASE_CONFIGS); do signoff run $$config || status=1; done; \
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.release -o doc/release_$(CORNER).md --commit $(COMMIT) \
	  $(foreach folder,$(RELEASE_LOW),--low $(folder)) --spread release/low/spread || status=1; \
	exit $$status

# one flavour of the release: the arc fit, and each alpha scaled, validated and mapped; the checks against
# the pending list come last, so that a missing row does not stop the run
release-low:
	$(SS) fit-arcs release/$(FLAVOUR) --corner $(CORNER)
	for alpha in $(RELEASE_ALPHAS); do \
	  folder=release/low/$(FLAVOUR)/a$$(printf %.2f $$alpha); \
	  $(SS) scale release/$(FLAVOUR) --alpha $$alpha --corner $(CORNER) -o $$folder || exit 1; \
	  $(SS) spread $$folder --vs-spice --run "$(RELEASE_RUN)" || exit 1; \
	  $(SS) corners --release --flavour $(FLAVOUR) --alpha $$alpha --corner $(CORNER) --cells $(CELLS) || exit 1; \
	  if grep -qs ':corner ' $$folder/left_out.txt; then echo "map: $$folder holds no library, the corner is left out"; \
	  else $(MAKE) --no-print-directory map-one LIBRARY=$$folder WORK=build/map/release_$(FLAVOUR)_$$(basename $$folder) \
	    || exit 1; fi; \
	done
	$(MAKE) --no-print-directory map-one LIBRARY=release/$(FLAVOUR) WORK=build/map/release_base_$(FLAVOUR)
	status=0; libraries=release/$(FLAVOUR); \
	for folder in $(filter release/low/$(FLAVOUR)/%,$(RELEASE_LOW)); do \
	  grep -qs ':corner ' $$folder/left_out.txt || libraries="$$libraries $$folder"; \
	done; \
	$(SS) paths $$libraries --states release/$(FLAVOUR)/states.json --corner $(CORNER) $(PATH_DESIGNS) --every \
	  --count $(RELEASE_PATHS) -o release/paths/$(FLAVOUR) --run "$(RELEASE_RUN)" || status=1; \
	$(SS) paths $$libraries --states release/$(FLAVOUR)/states.json --corner $(CORNER) $(FANOUT_PATHS) --every \
	  --count $(RELEASE_PATHS) -o release/paths/$(FLAVOUR)_fanout --run "$(RELEASE_RUN), fan-out" || status=1; \
	$(SS) paths $$libraries --states release/$(FLAVOUR)/states.json --corner $(CORNER) $(RELEASE_STATE_PATHS) --every \
	  --count $(RELEASE_PATHS) -o release/paths/$(FLAVOUR)_states --run "$(RELEASE_RUN), side states" || status=1; \
	$(SS) paths $$libraries --states release/$(FLAVOUR)/states.json --corner $(CORNER) $(RELEASE_CHAIN_PATHS) --every \
	  --count $(RELEASE_PATHS) -o release/paths/$(FLAVOUR)_chains --run "$(RELEASE_RUN), gate chains" || status=1; \
	$(SS) paths $$libraries --states release/$(FLAVOUR)/states.json --corner $(CORNER) $(SLOW_PATHS) --every \
	  --count $(RELEASE_PATHS) -o release/paths/$(FLAVOUR)_slow --run "$(RELEASE_RUN), slow edge" || status=1; \
	$(SS) check-arcs --flavour $(FLAVOUR) --corner $(CORNER) || status=1; \
	for folder in $(filter release/low/$(FLAVOUR)/%,$(RELEASE_LOW)); do \
	  PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.spread.listing $$folder || status=1; \
	done; exit $$status

fit:
	$(SS) fit-devices --flavours $(FLAVOURS) --corner $(CORNER)

sample: fit
	for flavour in $(FLAVOURS); do \
	  $(SS) characterise --cells $(SAMPLE) --flavour $$flavour --corner $(CORNER) -o base/$$flavour || exit 1; \
	done
	$(MAKE) merge

merge:
	$(SS) merge $(foreach flavour,$(FLAVOURS),base/$(flavour)) -o base/all --name $(MERGED)

# rewrite the merged library from its parsed tree, as the writer fault needs
base-rewrite:
	$(SS) write base/all/$(MERGED).lib -o base/all
	$(MAKE) -C base/all

arcs:
	mkdir -p $(LOW_BASE)
	$(SS) subset base/$(FLAVOUR) --cells $$(sed 's/$$/_ASAP7_75t_$(FLAVOUR)/' $(LOW_CELLS)) \
	  -o $(LOW_BASE)/shallowsupply_$(FLAVOUR)_$(CORNER)_base.lib
	$(SS) fit-arcs $(LOW_BASE) --corner $(CORNER)

low: arcs
	$(SS) scale $(LOW_BASE) --alpha $(ALPHA) --corner $(CORNER) -o $(LOW)
	$(SS) spread $(LOW) --vs-spice

# every fit made afresh from the ngspice cache, then the leave-one-out gate, as the R_ch fault needs
refit:
	$(MAKE) fit
	$(SS) fit-arcs $(LOW_BASE) --corner $(CORNER)
	$(SS) check-arcs --flavour $(FLAVOUR) --corner $(CORNER)

corners:
	$(SS) corners --flavour $(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) --cells $(LOW_CELLS)

check-corners:
	$(SS) corners --flavour $(FLAVOUR) --alpha $(ALPHA) --corner $(CORNER) --cells $(LOW_CELLS) --check

check-arcs:
	$(SS) check-arcs --flavour $(FLAVOUR) --corner $(CORNER)

check-left-out:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.spread.listing $(LOW)

# ABC fails on a library it cannot map with, so every library must map each design, and OpenSTA must time
# every output of each
DESIGNS := adder4 cmpmux4

map-one:
	for design in $(DESIGNS); do \
	  $(SS) map $(LIBRARY) --design tests/cases/paths/$$design.v --top $$design --work $(WORK)/$$design || exit 1; \
	done

# the base library of every flavour, one at a time, because a library that mixes flavours is no design's
map-base:
	for flavour in $(FLAVOURS); do \
	  $(MAKE) --no-print-directory map-one LIBRARY=base/$$flavour WORK=build/map/base_$$flavour || exit 1; \
	done

map:
	$(MAKE) --no-print-directory map-one LIBRARY=$(LOW) WORK=build/map/$(FLAVOUR)

# both designs mapped onto the base and the scaled library of the flavour, timed by OpenSTA and held to ngspice
# runs of the whole netlist; CI keeps the worst driven path of each class, the release simulates every one
PATH_DESIGNS = $(foreach design,$(DESIGNS),--design tests/cases/paths/$(design).v:$(design))
RELEASE_PATHS := 5
# the second run ends every path on real INVx1 inputs in place of the lumped load, and runs even when the first
# fails, so that CI shows both
FANOUT_PATHS := --design tests/cases/paths/fanout2.v:fanout2 --fanout 4
# a chain of cells of several side states, timed as it is written from one input, whose min paths need each
# state's tables
STATE_PATHS := --netlist tests/cases/paths/aoi21chain.v:aoi21chain --from a
# chains of gates that each drive the next gate and one INVx1, their other pins tied, which hold the edge of a gate
# to its tables stage after stage
CHAIN_PATHS := --netlist tests/cases/paths/nand3fanout.v:nand3fanout
RELEASE_CHAIN_PATHS := $(CHAIN_PATHS) --netlist tests/cases/paths/majfanout.v:majfanout \
	--netlist tests/cases/paths/aoioaifanout.v:aoioaifanout
# an INVx1 that drives one gate input with no wire, its load below INVx1's kit index, launched from a slow edge
# (the sixth of the kit's seven slews)
SLOW_PATHS := --netlist tests/cases/paths/invnand2.v:invnand2 --fanout 1 --slew-share 0.8333
RELEASE_STATE_PATHS := --netlist tests/cases/paths/aoi22chain.v:aoi22chain --netlist tests/cases/paths/oai211chain.v:oai211chain \
	--from a

paths:
	status=0; \
	$(SS) paths base/$(FLAVOUR) $(LOW) --states base/$(FLAVOUR)/states.json --corner $(CORNER) $(PATH_DESIGNS) \
	  -o build/paths/$(FLAVOUR) --run "make paths on $(COMMIT)" || status=1; \
	$(SS) paths base/$(FLAVOUR) $(LOW) --states base/$(FLAVOUR)/states.json --corner $(CORNER) $(FANOUT_PATHS) \
	  -o build/paths/$(FLAVOUR)_fanout --run "make paths with fan-out on $(COMMIT)" || status=1; \
	$(SS) paths base/SL --states base/SL/states.json --corner $(CORNER) $(FANOUT_PATHS) \
	  -o build/paths/SL_fanout --run "make paths with fan-out on $(COMMIT)" || status=1; \
	$(SS) paths base/$(FLAVOUR) $(LOW) --states base/$(FLAVOUR)/states.json --corner $(CORNER) $(CHAIN_PATHS) \
	  -o build/paths/$(FLAVOUR)_chains --run "make paths with gate chains on $(COMMIT)" || status=1; \
	$(SS) paths base/$(FLAVOUR) $(LOW) --states base/$(FLAVOUR)/states.json --corner $(CORNER) $(SLOW_PATHS) \
	  -o build/paths/$(FLAVOUR)_slow --run "make paths from a slow edge on $(COMMIT)" || status=1; \
	$(SS) paths $(STATE_BASE) $(STATE_LOW) --states $(STATE_BASE)/states.json --corner $(CORNER) $(STATE_PATHS) \
	  -o build/paths/$(FLAVOUR)_states --run "make paths with side states on $(COMMIT)" || status=1; \
	exit $$status

# the cells of the side-state chain, characterised, fitted, scaled and validated apart from the CI sample, so that
# the designs are not mapped onto them; the arc fit sits in a build folder of its own, which shares the ngspice
# cache and the device fit, because an arc fit is kept for each flavour and corner
STATE_CELLS := lists/states.txt
STATE_BUILD := build/states
STATE_BASE = base/$(FLAVOUR)_states
STATE_LOW = low/$(FLAVOUR)_states/a$(shell printf %.2f $(ALPHA))
SS_STATES = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.cli --build $(STATE_BUILD) -j $(JOBS)

states:
	mkdir -p $(STATE_BUILD)
	rm -rf $(STATE_BUILD)/devices
	cp -r build/devices $(STATE_BUILD)/devices
	ln -sfn ../cache $(STATE_BUILD)/cache
	$(SS) characterise --cells $(STATE_CELLS) --flavour $(FLAVOUR) --corner $(CORNER) -o $(STATE_BASE)
	$(SS_STATES) fit-arcs $(STATE_BASE) --corner $(CORNER)
	$(SS_STATES) check-arcs --flavour $(FLAVOUR) --corner $(CORNER)
	$(SS_STATES) scale $(STATE_BASE) --alpha $(ALPHA) --corner $(CORNER) -o $(STATE_LOW)
	$(SS_STATES) spread $(STATE_LOW) --vs-spice
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.spread.listing $(STATE_LOW)

# every shipped file of R, L and SL at the corner through the split layout and back, and the designs timed by
# OpenSTA with the shipped L files and with their copies
round-trip:
	$(SS) round-trip --flavours $(FLAVOURS) --corner $(CORNER) --timing L --work build/roundtrip \
	  $(foreach design,$(DESIGNS),--design tests/cases/paths/$(design).v:$(design))

unit:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests

check-devices: fit
	$(SS) check-devices --corner $(CORNER)

pending-gate:
	PYTHONPATH=$(CURDIR)/src $(PYTHON) -m shallowsupply.pending signoff/pending

# the SL corner of INVx1, NAND2xp33 and NAND3xp33 scaled to ALPHA and validated, which must write its library
SL_CELLS := lists/sl.txt
SL_LIBRARY = low/SL/a$(shell printf %.2f $(ALPHA))/shallowsupply_SL_$(CORNER)_a$(shell printf %.2f $(ALPHA)).lib

sl-corner:
	$(MAKE) --no-print-directory low check-arcs check-left-out FLAVOUR=SL LOW_CELLS=$(SL_CELLS)
	@test -f $(SL_LIBRARY) || { echo "sl-corner: no $(SL_LIBRARY), the corner was left out" >&2; exit 1; }

# R and SL on the mapping cells alone; they left CI for the budget, and the release run signs them off
low-R low-SL:
	$(MAKE) --no-print-directory low check-arcs check-left-out check-corners map-base map FLAVOUR=$(@:low-%=%) \
	  LOW_CELLS=$(OTHER_CELLS)

TEST_STEPS := pending-gate unit round-trip sample check-devices map-base low check-arcs check-left-out check-corners sl-corner map \
	states paths

# each step is timed, so that every CI log carries the figures of the budget
test:
	@for step in $(TEST_STEPS); do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "make $$step: $$(( $$(date +%s) - start )) s"; \
	done

signoff:
	signoff run signoff/base.toml
	signoff run signoff/low_L.toml
	signoff run signoff/states_L.toml
	signoff run signoff/states_L_a0p40.toml

clean:
	rm -rf build base low release flow
