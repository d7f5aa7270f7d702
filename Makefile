# Nicel: ECL clocking cells for IHP SG13G2.
#   make        build every cell (build/cells/<cell>/<cell>.gds)
#   make test   run the whole test suite (what CI runs)
#   make targets   the stated figures (targets.yaml) vs their measured values, then the rows not met
#   make release   refuses while a figure is not met; else make, make test, build/release/nicel-<version>.tar.gz
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all lib cells views test clean targets release resim-report
all: lib

# Python 3.11 venv with what the project imports (PyYAML, pytest); made on first use.
$(VENV)/.ok: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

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
	python3 views/liberty.py resim > build/liberty/resim.txt.tmp; mv build/liberty/resim.txt.tmp build/liberty/resim.txt
	@cat build/liberty/resim.txt

clean:
	rm -rf build
rules/sg13g2.yaml: | $(VENV)/.ok
