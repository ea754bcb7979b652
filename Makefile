# akebi-rxfront
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

DEPS := numpy scipy scikit-rf pytest

.PHONY: all deps netlists layout check-generated pytest signoff test typical pending constants

all: netlists

deps:
	$(PYTHON) -m pip install -q --no-cache-dir $(DEPS)

netlists:
	$(PYTHON) scripts/gen_tm_decode.py
	$(PYTHON) scripts/gen_probes.py

# drawn core, build/core.gds
layout:
	mkdir -p build
	$(PYTHON_EXE) scripts/draw_core.py build/core.gds

# generated files must match their generators
check-generated: netlists
	git diff --exit-code -- circuits/tm_decode.sp benches/probes

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	$(PYTHON) scripts/bench_times.py

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: deps check-generated pytest signoff pending

# the whole chain at typical: gain, NF and S11
typical: deps
	signoff sim signoff/rxfront.toml conv --corner tt
	signoff sim signoff/rxfront.toml noise --corner tt
	signoff sim signoff/rxfront.toml s11 --corner tt

# re-freeze the test-mode constants from the typical corner
constants:
	$(PYTHON) scripts/freeze_testmode_constants.py
