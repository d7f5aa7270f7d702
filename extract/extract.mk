# Extraction stage: klayout-pex 2.5D (capacitances) on every built cell.
# Included by the main Makefile (`include extract/extract.mk`). See extract/README.md.
#   make extract          every cell in build/cells -> build/extract/<cell>/<cell>.pex.sp
#   make extract-smoke    DC op + differential step of the extracted buffer (ngspice)
#   make extract-rc       wire-resistance bound on the buffer (README numbers)
# kpex lives in its own venv, git-ignored under build/: klayout-pex needs Python >= 3.12, the
# first on PATH that has venv (extract/kpex_python.sh; .ci/deps checks there is one).
KPEX_PYBASE ?= $(shell sh extract/kpex_python.sh)
KPEX_VERSION := 0.6.12
KPEX_VENV := build/kpex-venv
KPEX_OK := $(KPEX_VENV)/.ok-$(KPEX_VERSION)
KPEX := $(abspath $(KPEX_VENV)/bin/kpex)
export KPEX
EXTRACT_PY := $(PYTHON) extract/kpex.py

$(KPEX_OK):
	@test -n "$(KPEX_PYBASE)" || { echo "extract.mk: no Python >= 3.12 with venv on PATH (klayout-pex needs one)" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYBASE) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install -q klayout-pex==$(KPEX_VERSION)
	touch $@

.PHONY: extract extract-smoke extract-rc
build/cells:
	$(MAKE) cells

extract: $(KPEX_OK) $(VENV)/.ok | build/cells
	$(EXTRACT_PY) extract -j $(JOBS)

# smoke and rc need only these two cells, extracted afresh: the benches' reference buffer and
# the bias cell (their facts: bench_reference, class bias): SMOKE_CELLS, in build/make/cells.mk
extract-smoke: $(KPEX_OK) $(VENV)/.ok | build/cells
	$(EXTRACT_PY) extract $(SMOKE_CELLS)
	$(EXTRACT_PY) smoke

extract-rc: $(KPEX_OK) $(VENV)/.ok | build/cells
	$(EXTRACT_PY) extract $(SMOKE_CELLS)
	$(KPEX_VENV)/bin/python extract/wire_r.py $(SMOKE_CELLS)
	$(EXTRACT_PY) rc
