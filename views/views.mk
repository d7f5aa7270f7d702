# Liberty, datasheets, index, included by the main Makefile.
#   make liberty       characterise every cell at every corner (typ, slow, fast; bench/run_schematic.py
#                      CORNERS) on the extracted netlists, in full -> build/liberty/char_<corner>.json
#                      -> lib/nicel_typ_2p50V_27C.lib, lib/nicel_slow_2p50V_85C.lib, lib/nicel_fast_2p50V_m40C.lib
#                      (each records the hashes of the netlists and characteriser inputs it was made from)
#   make liberty-lib   rewrite the .lib files from the cached build/liberty/char_*.json only
#   make resim         re-simulation check: one arc per logic cell vs lib/nicel_typ_*.lib (typ)
#   make liberty-check regeneration check of lib/*.lib against build/extract: hashes + a seeded sample
#                      re-simulated (SEED=N repeats a sample); what tests/test_12_liberty.py runs
#   make datasheets    cells/<cell>/<cell>.md and docs/index.md (+ build/datasheets/*.svg)
#   make liberty-test  tests/test_12_liberty.py
LIB_JOBS ?= $(JOBS)
.PHONY: liberty liberty-lib resim liberty-check datasheets liberty-test
liberty: pl-extract
	$(PYTHON) views/liberty.py char -j $(LIB_JOBS)
	$(PYTHON) views/liberty.py write

liberty-lib: $(VENV)/.ok
	$(PYTHON) views/liberty.py write

resim: pl-extract
	$(PYTHON) views/liberty.py resim -j $(LIB_JOBS)

liberty-check: pl-extract
	$(PYTHON) views/libcheck.py -j $(LIB_JOBS) $(if $(SEED),--seed $(SEED))

datasheets: $(VENV)/.ok
	$(PYTHON) views/datasheet.py

liberty-test: $(VENV)/.ok
	$(PYTHON) -m pytest -q tests/test_12_liberty.py
