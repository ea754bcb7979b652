# akebi-rxfront
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
CORE_GDS := build/core.gds
# cores for each signoff sim of the sweeps
SWEEP_CORES ?= 3

DEPS := numpy scipy scikit-rf pytest klayout matplotlib

.PHONY: help all deps netlists layout rules wires balance check-generated pytest signoff test typical pending \
	constants tables crossings twotone-slope plots flow sweeps sweep-iip3 sweep-lo sweep-rf sweep-s11 sweep-nf sweep-twotone \
	sweep-blocker sweep-ibias sweep-ibias-tm

help:
	@echo "make test           what CI runs: packages, generated files, pytest, signoff on every configuration, pending list"
	@echo "make typical        the whole chain at typical: gain (conv), NF (noise), S11 (s11)"
	@echo "make netlists       regenerate circuits/tm_decode.sp, the HBT probe lists and the mode vectors"
	@echo "make layout         draw the core into $(CORE_GDS)"
	@echo "make flow           tm_decode through the stock OpenROAD flow: routing violations, slow and fast slack"
	@echo "make rules          LU.b and wide-metal spacing margins of the drawn core"
	@echo "make wires          resistance of the drawn core's wiring paths against their limits and the top level's estimates"
	@echo "make balance        IFP and IFN wiring capacitance of the extracted core, in total and to VCC, within 10%"
	@echo "make signoff        signoff run on every configuration, then the bench times"
	@echo "make pending        print signoff/pending"
	@echo "make constants      re-freeze the test-mode constants from the typical corner"
	@echo "make tables RUN=..  doc/results.rst, the datasheet's tables and README's results from the last rxfront run, named RUN"
	@echo "make crossings      each block's shortest bench at the crossings, into doc/crossings.rst (outside CI)"
	@echo "make twotone-slope  IM3 slope over a 10 dB step at tt and ff_cold (outside CI)"
	@echo "make sweep-iip3     cascade IIP3 across 2.4 to 2.5 GHz at every corner, into doc/sweeps/ (outside CI)"
	@echo "make sweep-lo       conversion gain against LO power, -10 to 0 dBm, at every corner (outside CI)"
	@echo "make sweep-rf       conversion gain across 2.4 to 2.5 GHz at every corner (outside CI)"
	@echo "make sweep-s11      S11 curve across 2.4 to 2.5 GHz at every corner (outside CI)"
	@echo "make sweep-nf       DSB noise figure at every corner and both LO levels (outside CI)"
	@echo "make sweep-twotone  two-tone output and IM3 against tone level at tt (outside CI)"
	@echo "make sweep-blocker  V_CE during and after a CW blocker from -25 to 0 dBm at every corner, the absolute maximum RF input (outside CI)"
	@echo "make sweep-ibias    conversion gain and V_CE with the bench current at 80 to 120 uA at every corner (outside CI)"
	@echo "make sweep-ibias-tm TM=01 V_CE and prediction error with the bench current at 80 to 120 uA (outside CI)"
	@echo "make sweeps         every sweep above, one after another, then doc/sweeps.rst (SWEEP_CORES=N cores a run, 3 unless set)"
	@echo "make plots          the core's layout picture, and the sweep plots doc/sweep_*.png from doc/sweeps/"

all: netlists

deps:
	$(PYTHON) -m pip install -q --no-cache-dir $(DEPS)

netlists:
	$(PYTHON) scripts/gen_tm_decode.py
	$(PYTHON) scripts/gen_probes.py
	$(PYTHON) scripts/gen_mode_vectors.py

# The kit's PCell library writes its preprocessed modules under fixed names in the
# temporary folder, so each drawing gets its own: fault builds run side by side.
layout:
	mkdir -p build
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT_PYTHON) scripts/draw_core.py $(CORE_GDS); \
	status=$$?; rm -rf $$scratch; exit $$status

flow:
	$(PYTHON) scripts/run_flow.py

rules: layout
	$(PYTHON) scripts/layout_rules.py $(CORE_GDS) --cell core

wires: layout
	$(PYTHON) scripts/wire_report.py $(CORE_GDS) --paths build/core.paths.json --check-top circuits/rxfront.sp

balance: layout
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/if_balance.py build/extracted/core.spice

# generated files must match their generators
check-generated: netlists
	git diff --exit-code -- circuits/tm_decode.sp benches/probes tests/cases/tm_decode_vectors.txt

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

test: deps check-generated pytest rules wires signoff balance pending

typical: deps layout
	signoff sim signoff/rxfront.toml conv --corner tt
	signoff sim signoff/rxfront.toml noise --corner tt
	signoff sim signoff/rxfront.toml s11 --corner tt

constants: deps layout
	$(PYTHON) scripts/freeze_testmode_constants.py

tables:
	@test -n "$(RUN)" || { echo "make tables: name the run, RUN='signoff run signoff/rxfront.toml --release at commit ...'" >&2; exit 1; }
	$(PYTHON) scripts/doc_tables.py --run "$(RUN)"

crossings: deps layout
	$(PYTHON) scripts/run_crossings.py

twotone-slope: deps layout
	$(PYTHON) scripts/twotone_slope.py

SWEEPS := iip3 lo rf s11 nf twotone blocker ibias ibias-tm

$(addprefix sweep-,$(SWEEPS)): sweep-%: deps layout
	$(PYTHON) scripts/sweeps.py -j $(SWEEP_CORES) $*

sweeps: deps layout
	$(PYTHON) scripts/sweeps.py -j $(SWEEP_CORES) s11 twotone nf lo rf iip3 blocker ibias ibias-tm

plots: deps layout
	$(KLAYOUT_PYTHON) scripts/plot_core_layout.py $(CORE_GDS) doc/core_layout.png
	$(PYTHON) scripts/plot_datasheet.py
