# Liberty, datasheets, index (issue 5), included by the main Makefile.
#   make liberty       characterise every cell at typ and slow on the extracted netlists (~2 min, 8 cores)
#                      -> build/liberty/char_<corner>.json -> lib/nicel_typ_2p50V_27C.lib, lib/nicel_slow_2p50V_85C.lib
#   make liberty-lib   rewrite the .lib files from the cached build/liberty/char_*.json only
#   make resim         re-simulation check: one arc per logic cell vs lib/nicel_typ_*.lib (typ)
#   make datasheets    cells/<cell>/<cell>.md and docs/index.md (+ build/datasheets/*.svg)
#   make liberty-test  tests/test_12_liberty.py
LIB_JOBS ?= $(shell nproc)
.PHONY: liberty liberty-lib resim datasheets liberty-test
liberty: pl-extract
	python3 views/liberty.py char -j $(LIB_JOBS)
	python3 views/liberty.py write

liberty-lib:
	python3 views/liberty.py write

resim: pl-extract
	python3 views/liberty.py resim -j $(LIB_JOBS)

datasheets:
	python3 views/datasheet.py

liberty-test: $(VENV)/.ok
	$(PYTHON) -m pytest -q tests/test_12_liberty.py
