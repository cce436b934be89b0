# ceripple — make help lists the targets.  Generated files go to build/ (git-ignored).
SHELL := /bin/bash
PY ?= python3
CELL ?=
CORNERS ?=
VIEW ?= schematic
FORM ?= short
export PDK_ROOT ?= /opt/pdk
SIMARGS = --form $(FORM) --view $(VIEW) $(if $(CELL),--cell $(CELL)) $(if $(CORNERS),--corners $(CORNERS))
SIGNOFF_CELLS ?= comparator monitor scbc coldstart
# the shared damage cases (folders of *.patch beside the repository; expectations in tests/cases/shared_cases.yaml)
# make cases runs every folder under SHARED_CASES_ROOT (one without an entry there fails, naming it);
# SHARED_CASES=<folders> runs only those
SHARED_CASES_ROOT ?= ../shared/cases
SHARED_CASES ?=
# LAYOUT_FORM: the netlist form the layout/drc/lvs/pex targets use (ceripple/forms.py): full = the design's
# netlist/ (build/layout, build/signoff, build/pex); small = CF_M=2 (everything under build/forms/small/)
LAYOUT_FORM ?= full
SO = $(PY) -m ceripple.forms run $(LAYOUT_FORM)

.PHONY: help install sim check datasheet lef unmet size size-verify layout drc lvs pex unit signoff test cases release refs clean

help: ## list the targets
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-12s %s\n", $$1, $$2}'
	@echo "  overrides: CELL=<cell> CORNERS=tt,ss,ff VIEW=schematic|pex FORM=short|full LAYOUT_FORM=full|small SHARED_CASES_ROOT=<folder of cases> SHARED_CASES=<case folders>"

install: ## install the Python package and its dependencies
	$(PY) -m pip install -q --root-user-action=ignore -e .
	$(PY) -c "import ceripple, numpy, scipy, pymoo, matplotlib, yaml, pytest"

sim: install ## run the spec's benches (FORM=short|full, CELL=, CORNERS=, VIEW=)
	$(PY) -m ceripple sim $(SIMARGS)

check: ## the checker's verdict on the last FORM run against spec/unmet.yaml (datasheet under build/)
	$(PY) -m ceripple check --form $(FORM) --view $(VIEW) --datasheet build/datasheet-$(FORM).md

# the committed datasheet of each form (ceripple/datasheet.py): CI's and make signoff's
DATASHEET = $(if $(filter full,$(FORM)),docs/datasheet-full.md,docs/datasheet.md)

datasheet: ## after make test (FORM=full: make signoff), write the committed datasheet of that run (docs/datasheet.md; full: docs/datasheet-full.md) and its figures' sidecar, to commit
	$(PY) -m ceripple check --form $(FORM) --datasheet $(DATASHEET)

lef: ## write the top's LEF from its layout (make layout CELL=ceripple first) and copy it to views/ceripple.lef, to commit
	bash signoff/lef.sh ceripple
	cp build/layout/ceripple.lef views/ceripple.lef

unmet: ## print spec/unmet.yaml (the figures not yet met) as a table with its length
	$(PY) -m ceripple unmet --form $(FORM) --view $(VIEW)

size: install ## pymoo sizing search seeded by the hand model; writes netlist/params.spice
	$(PY) -m ceripple.sizing

size-verify: install ## re-simulate the chosen sizing point and print model against simulation
	$(PY) -m ceripple.sizing --verify

layout: ## generate layout of CELL (default: the signed-off cells) into build/layout (LAYOUT_FORM=small: build/forms/small/layout)
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do $(SO) $$c layout || exit 1; done

drc: layout ## Magic drc(full) and KLayout deck on CELL
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do $(SO) $$c drc || exit 1; done

lvs: layout ## netgen LVS of CELL's GDS against netlist/ (LAYOUT_FORM=small: against the small form's netlist)
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do $(SO) $$c lvs || exit 1; done

pex: layout ## parasitic extraction of CELL into build/pex/
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do $(SO) $$c pex || exit 1; done

unit: install ## unit tests (runner, model, spec, checker, faults, sign-off flow)
	$(PY) -m pytest -q tests --ignore=tests/test_planted.py --ignore=tests/test_golden.py

# make signoff / make test run every step, whatever an earlier one gave, so that the verdict and the
# unmet list are always printed; the first failing step's status is the target's status (none is lost).
STEP = || { st=$$?; echo "make: step failed (exit $$st): $(1)" >&2; [ $$rc -ne 0 ] || rc=$$st; }

signoff: install ## the main job: sizing report, full-form benches, DRC/LVS/PEX of SIGNOFF_CELLS and DRC/LVS of the top (design netlist), planted faults, full check, docs/datasheet-full.md
	@rc=0; \
	rm -rf build/evidence; \
	$(PY) -m ceripple.sizing --out build/sizing/params.spice --docs build/sizing $(call STEP,sizing search); \
	$(PY) -m pytest -q tests/test_signoff.py $(call STEP,layout faults and sign-off tests); \
	rm -f build/signoff/*.json; \
	for c in $(SIGNOFF_CELLS); do \
	  bash signoff/layout.sh $$c $(call STEP,layout $$c); \
	  bash signoff/drc.sh $$c $(call STEP,drc $$c); \
	  bash signoff/lvs.sh $$c $(call STEP,lvs $$c); \
	  bash signoff/pex.sh $$c $(call STEP,pex $$c); \
	done; \
	bash signoff/layout.sh ceripple $(call STEP,layout ceripple (the top: the cells as subcells, routed)); \
	bash signoff/drc.sh ceripple $(call STEP,drc ceripple); \
	bash signoff/lvs.sh ceripple $(call STEP,lvs ceripple); \
	bash signoff/lef.sh ceripple $(call STEP,lef ceripple); \
	$(PY) -m ceripple sim --form full --view schematic $(call STEP,sim full schematic); \
	$(PY) -m ceripple sim --form full --view pex $(call STEP,sim full pex); \
	CERIPPLE_FORM=full $(PY) -m pytest -q tests/test_planted.py $(call STEP,planted faults); \
	$(PY) -m pytest -q tests/test_golden.py $(call STEP,flat monitor against the core on the replay); \
	$(PY) -m ceripple check --form full --datasheet docs/datasheet-full.md $(call STEP,check --form full); \
	$(PY) -m ceripple unmet --form full $(call STEP,unmet list); \
	exit $$rc

test: install ## CI: unit and sign-off tests (DRC/LVS of comparator, monitor and scbc's small form), short-form benches, planted faults, checker, unmet list
	@rc=0; \
	rm -rf build/evidence; \
	$(PY) -m pytest -q tests --ignore=tests/test_planted.py --ignore=tests/test_golden.py $(call STEP,unit and sign-off tests); \
	$(PY) -m ceripple sim --form short --view schematic $(call STEP,sim short); \
	$(PY) -m ceripple sim --form short --view pex --cell scbc $(call STEP,sim short pex (scbc, extracted in the unit step)); \
	$(PY) -m pytest -q tests/test_planted.py $(call STEP,planted faults); \
	$(PY) -m ceripple check --form short --datasheet build/datasheet.md $(call STEP,check --form short); \
	echo "per-bench CPU seconds and time points (a benchmark to watch, not a timed test):"; \
	$(PY) -m ceripple times $(call STEP,times); \
	$(PY) -m ceripple unmet --form short $(call STEP,unmet list); \
	exit $$rc

cases: ## after make test: each patch of every case folder under SHARED_CASES_ROOT (or SHARED_CASES) applied to a copy must FAIL its rows through a figure (the unpatched design passes or is listed), or for an LVS case give the LVS verdict derived from its damage
	$(PY) -m ceripple.cases $(if $(strip $(SHARED_CASES)),$(SHARED_CASES),--all $(SHARED_CASES_ROOT))

release: ## tag a release: refused while spec/unmet.yaml holds a row or the full check fails
	$(PY) -m ceripple release

refs: ## copy the reference documents into build/references (by command, unchanged; git-ignored)
	mkdir -p build/references && cp ../shared/references/*.txt ../shared/references/INDEX.md build/references/

clean: ## remove build/
	rm -rf build
