# riglet: build the cells and their views (make), run sign-off and tests (make test).
# Python: the project venv .venv (gdstk, klayout, pytest ...) and, for the
# schematic netlists, Hdl21 in a venv of its own (.hdl21-venv).
PYTHON3 ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
HDL21   := .hdl21-venv
RIGLET  := $(VENV)/bin/riglet
CELLS   := riglet_dicelat_1 riglet_maj3_1 riglet_tapdh riglet_decapdh

.PHONY: all install hdl21-venv cells views test signoff pytest block gaps clean

all: install cells views

install: $(VENV)/.done hdl21-venv

$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

# Hdl21 + sky130-hdl21 in a venv of their own; if the install fails the
# netlister falls back to plain Python (riglet.netlist says which wrote a file).
hdl21-venv: $(HDL21)/.done
$(HDL21)/.done:
	-( $(PYTHON3) -m venv $(HDL21) && $(HDL21)/bin/python -m pip install -q -r riglet/netlist/hdl21_src/requirements.txt && touch $@ ) \
	  || echo "hdl21 venv failed: netlists come from the plain-Python fallback"

cells: install
	$(RIGLET) build all

# the shipped views under lib/ (LEF, Liberty, Verilog, CDL, datasheet)
views: install
	$(RIGLET) views all --lib

# the test command of the README: sign-off of every cell rebuilt from source,
# the routed block, the unit and damaged-copy tests; GAPS.md is printed last.
test: install
	@rc=0; mkdir -p build; : > build/ci_times.tsv; \
	t=$$(date +%s); $(RIGLET) signoff || rc=1; echo "riglet signoff	$$(( $$(date +%s) - t ))" >> build/ci_times.tsv; \
	t=$$(date +%s); $(RIGLET) block || rc=1; echo "riglet block	$$(( $$(date +%s) - t ))" >> build/ci_times.tsv; \
	t=$$(date +%s); $(PY) -m pytest -q -p no:cacheprovider tests || rc=1; echo "pytest tests	$$(( $$(date +%s) - t ))" >> build/ci_times.tsv; \
	echo "==== CI time per stage (s) ===="; cat build/ci_times.tsv; \
	echo "==== GAPS.md (open figures) ===="; cat GAPS.md; \
	exit $$rc

signoff: install
	$(RIGLET) signoff

pytest: install
	$(PY) -m pytest -q tests

block: install
	$(RIGLET) block

clean:
	rm -rf build
