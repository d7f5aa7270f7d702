# Nicel block (issue 6), included by the main Makefile:
#   make block        cells -> OpenROAD flow -> merged GDS -> DRC, LVS (+ STA once lib/nicel_typ_*.lib exists)
#                     results: build/block/summary.txt, GDS build/block/nicel_block.gds
#   make block-test   tests/test_11_block.py (also the damaged-DEF LVS check)
.PHONY: block block-test
block: $(VENV)/.ok rules/sg13g2.yaml
	$(PYTHON) block/run.py --out build/block
block-test: $(VENV)/.ok rules/sg13g2.yaml
	$(PYTHON) -m pytest -q tests/test_11_block.py
