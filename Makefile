# ceripple — make help lists the targets.  Generated files go to build/ (git-ignored).
SHELL := /bin/bash
PY ?= python3
CELL ?=
CORNERS ?=
VIEW ?= schematic
FORM ?= short
export PDK_ROOT ?= /opt/pdk
SIMARGS = --form $(FORM) --view $(VIEW) $(if $(CELL),--cell $(CELL)) $(if $(CORNERS),--corners $(CORNERS))
SIGNOFF_CELLS ?= comparator monitor

.PHONY: help install sim check size size-verify layout drc lvs pex signoff test unit refs clean

help: ## list the targets
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-12s %s\n", $$1, $$2}'
	@echo "  overrides: CELL=<cell> CORNERS=tt,ss,ff VIEW=schematic|pex FORM=short|full"

install: ## install the Python package and its dependencies
	@$(PY) -m pip install -q -e . 2>&1 | grep -v -i "running pip as the 'root'" || true
	@$(PY) -c "import ceripple, numpy, scipy, pymoo, matplotlib, yaml" || { echo "install: python dependencies missing" >&2; exit 1; }

sim: install ## run the spec's benches (FORM=short|full, CELL=, CORNERS=, VIEW=)
	$(PY) -m ceripple sim $(SIMARGS)

check: ## print the spec table against the latest results; writes docs/datasheet.md
	$(PY) -m ceripple check --view $(VIEW)

size: install ## pymoo sizing search seeded by the hand model; writes netlist/params.spice
	$(PY) -m ceripple.sizing

size-verify: install ## re-simulate the chosen sizing point and print model against simulation
	$(PY) -m ceripple.sizing --verify

layout: ## generate layout of CELL (default: the signed-off cells) into build/
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do bash signoff/layout.sh $$c || exit 1; done

drc: layout ## Magic drc(full) and KLayout deck on CELL
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do bash signoff/drc.sh $$c || exit 1; done

lvs: layout ## netgen LVS of CELL's layout against netlist/
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do bash signoff/lvs.sh $$c || exit 1; done

pex: layout ## parasitic extraction of CELL into build/pex/
	@for c in $(or $(CELL),$(SIGNOFF_CELLS)); do bash signoff/pex.sh $$c || exit 1; done

unit: install ## unit tests (runner, model, spec, checker, faults)
	$(PY) -m pytest -q tests

signoff: install ## the main job: sizing search (report), full-form benches, DRC/LVS/PEX, strict check, datasheet
	# the search reruns and reports into build/; netlist/params.spice changes only by `make size`, on purpose
	$(PY) -m ceripple.sizing --out build/sizing/params.spice
	$(PY) -m ceripple sim --form full --view schematic
	-$(MAKE) drc lvs pex
	# post-layout: every row whose cells have an extracted view (the datasheet lists both views)
	-$(PY) -m ceripple sim --form full --view pex
	# every planted fault, also those too long for CI (spec fault_ci: false), must be caught
	CERIPPLE_SIGNOFF=1 $(PY) -m pytest -q -rxs tests/test_planted.py
	$(PY) -m ceripple check --strict

test: install ## CI: unit tests and layout sign-off, short-form benches at the spec's corners, planted faults, ratchet check
	$(PY) -m pytest -q tests --ignore=tests/test_planted.py
	$(PY) -m ceripple sim --form short --view schematic; echo "sim exit $$? (errors are shown as FAIL rows below)"
	$(PY) -m pytest -q -rxs tests/test_planted.py
	@$(PY) -m ceripple check --ratchet; rc=$$?; echo "per-bench wall time (a benchmark to watch, not a timed test):"; \
	  $(PY) -m ceripple times; exit $$rc

refs: ## copy the reference documents into docs/references (by command, unchanged)
	mkdir -p docs/references && cp ../shared/references/0*.txt ../shared/references/INDEX.md docs/references/

clean: ## remove build/
	rm -rf build
