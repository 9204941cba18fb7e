# make -C block          : ORFS flow (sky130hd) + all sign-off checks of the merged GDS
# make -C block checks   : checks only, on the last flow run in build/block
# make -C block test     : tests/test_block*.py
# Extra driver options (e.g. --view gds=PATH) go in ARGS=...
ROOT   := $(abspath $(CURDIR)/..)
PYTHON ?= $(if $(wildcard $(ROOT)/.venv/bin/python),$(ROOT)/.venv/bin/python,python3)
CORES  ?= $(shell nproc)
ARGS   ?=

.PHONY: all flow checks test clean
all:
	cd $(ROOT) && $(PYTHON) -m riglet.block --cores $(CORES) $(ARGS)

checks:
	cd $(ROOT) && $(PYTHON) -m riglet.block --checks-only --cores $(CORES) $(ARGS)

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_block.py

clean:
	rm -rf $(ROOT)/build/block
