# Nicel: ECL clocking cells for IHP SG13G2.
#   make        build every cell (build/cells/<cell>/<cell>.gds)
#   make test   run the whole test suite (what CI runs)
#   make targets   the stated figures (targets.yaml) vs their measured values, then the rows not met
#   make release   refuses while a figure is not met; else make, make test, build/release/nicel-<version>.tar.gz
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
# The venv's Python, by name: the version the project is tested on (Debian 13's python3 is 3.13).
PYTHON_BASE ?= python3.11
# Workers of every pool (cells, DRC/LVS, kpex, ngspice) in every recipe and test: the CPUs this
# make may use (nproc honours the affinity), passed down as $JOBS (nicel/runs.py).
JOBS ?= $(shell nproc)
export JOBS

.PHONY: all lib cells views test clean targets release resim-report deps FORCE
all: lib

# Every tool the build and the tests run, checked; what Debian packages is installed (.ci/deps).
deps:
	bash .ci/deps

# The venv with what the project imports (requirements.txt), made on first use after the tool check.
$(VENV)/.ok: requirements.txt
	bash .ci/deps
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The cells' names, asked of their facts by the venv's Python (nicel/cells.py: cells/*/ or
# $NICEL_CELLS), for the recipes' prerequisites; rewritten only when they change.
CELLS_MK := build/make/cells.mk
ifeq ($(filter clean deps,$(MAKECMDGOALS)),)
include $(CELLS_MK)
endif
$(CELLS_MK): $(VENV)/.ok FORCE
	@mkdir -p $(@D)
	@names=$$($(PYTHON) -m nicel cells) && ref=$$($(PYTHON) -m nicel cells --reference) && \
	  bias=$$($(PYTHON) -m nicel cells --class bias) && \
	  printf 'CELL_NAMES := %s\nSMOKE_CELLS := %s %s\n' "$$(echo $$names)" "$$ref" "$$bias" > $@.tmp
	@cmp -s $@.tmp $@ && rm -f $@.tmp || mv -f $@.tmp $@

include rules/rules.mk
include extract/extract.mk
include postlayout/postlayout.mk
include views/views.mk
include block/block.mk

lib: cells views
cells: $(VENV)/.ok rules/sg13g2.yaml
	$(PYTHON) -m nicel build -j $(JOBS)

# LEF per cell (committed) from the built GDS
views: cells
	$(PYTHON) -m nicel views

test: $(VENV)/.ok
	$(PYTHON) -m pytest -q tests

# Prints every row of targets.yaml and "figures not yet met: ..."; never fails on a row.
targets: $(VENV)/.ok
	@$(PYTHON) -m nicel targets

release: $(VENV)/.ok
	$(PYTHON) -m nicel release

# The re-simulation figures as a file the targets row resim_within_10pct reads.
resim-report: pl-extract
	mkdir -p build/liberty
	$(PYTHON) views/liberty.py resim > build/liberty/resim.txt.tmp; mv build/liberty/resim.txt.tmp build/liberty/resim.txt
	@cat build/liberty/resim.txt

clean:
	rm -rf build
rules/sg13g2.yaml: | $(VENV)/.ok
