# Extraction stage: klayout-pex 2.5D (capacitances) on every built cell.
# Included by the main Makefile (`include extract/extract.mk`). See extract/README.md.
#   make extract          every cell in build/cells -> build/extract/<cell>/<cell>.pex.sp
#   make extract-smoke    DC op + differential step of the extracted buffer (ngspice)
#   make extract-rc       wire-resistance bound on the buffer (README numbers)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
JOBS ?= $(shell nproc)

# kpex lives in its own venv (Python 3.12: klayout-pex needs >= 3.12), git-ignored under build/.
KPEX_PYBASE ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION := 0.6.12
KPEX_VENV := build/kpex-venv
KPEX_OK := $(KPEX_VENV)/.ok-$(KPEX_VERSION)
KPEX := $(abspath $(KPEX_VENV)/bin/kpex)
export KPEX
EXTRACT_PY := python3 extract/kpex.py

$(KPEX_OK):
	rm -rf $(KPEX_VENV)
	$(KPEX_PYBASE) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install -q klayout-pex==$(KPEX_VERSION)
	touch $@

.PHONY: extract extract-smoke extract-rc
build/cells:
	$(MAKE) cells

extract: $(KPEX_OK) | build/cells
	$(EXTRACT_PY) extract -j $(JOBS)

# smoke and rc need only these two cells, extracted afresh: the benches' reference buffer and
# the bias cell (their facts: bench_reference, class bias)
SMOKE_CELLS = $(shell python3 -m nicel cells --reference) $(shell python3 -m nicel cells --class bias)
extract-smoke: $(KPEX_OK) | build/cells
	$(EXTRACT_PY) extract $(SMOKE_CELLS)
	$(EXTRACT_PY) smoke

extract-rc: $(KPEX_OK) | build/cells
	$(EXTRACT_PY) extract $(SMOKE_CELLS)
	$(KPEX_VENV)/bin/python extract/wire_r.py $(SMOKE_CELLS)
	$(EXTRACT_PY) rc
