# Post-layout benches, included by the main Makefile. See postlayout/pl.py.
#   make postlayout   logic vs Verilog, swing, tail, power, delay, max toggle -> reports/postlayout.md
#   make ef-vs-fccs   delay vs load, slope, power, equal-delay power           -> reports/ef_vs_fccs.md
#   make compat       every allowed level pair, extracted driver into receiver -> reports/compat.md
#   make mc           >= 500 Monte Carlo samples per latch (offset, swing)     -> reports/mc.md
#                     plain vs common-centroid study latches, gradient      -> reports/matching.md
# All run on the netlists of `make extract` (build/extract), made first if missing or older
# than the cell's GDS (a stale netlist would report the previous layout).
PL_JOBS ?= $(JOBS)
# every cell (cells/*/ or $NICEL_CELLS: CELL_NAMES, the main Makefile's build/make/cells.mk)
PL_PEX = $(foreach c,$(CELL_NAMES),build/extract/$(c)/$(c).pex.sp)
MC_N ?= 500

.PHONY: postlayout ef-vs-fccs mc pl-extract
pl-extract: $(VENV)/.ok
	@for f in $(PL_PEX); do c=$$(basename $$f .pex.sp); \
	  test -f $$f -a ! build/cells/$$c/$$c.gds -nt $$f || { $(MAKE) extract; break; }; done

postlayout: pl-extract
	$(PYTHON) postlayout/pl.py report -j $(PL_JOBS)

ef-vs-fccs: pl-extract
	$(PYTHON) postlayout/pl.py efvsfccs -j $(PL_JOBS)

mc: pl-extract
	$(PYTHON) postlayout/mc.py report -n $(MC_N) -j $(PL_JOBS)
	$(PYTHON) postlayout/matching.py report -n $(MC_N) -j $(PL_JOBS)

# Compatibility bench on the extracted cells (spec §3.1) -> reports/compat.md
.PHONY: compat
compat: pl-extract
	$(PYTHON) postlayout/compat.py -j $(PL_JOBS)

# The divide-by-two after extraction (spec §8.2) -> reports/divider.md, build/divider/*.svg:
# the arrays of arrays/*/ built by the array builder, extracted, swept at every corner.
ARRAY_NAMES = $(notdir $(wildcard arrays/*))
.PHONY: arrays divider
arrays: $(VENV)/.ok $(KPEX_OK) | build/cells
	$(PYTHON) -m nicel array $(foreach a,$(ARRAY_NAMES),arrays/$(a)/$(a).cdl)
	$(PYTHON) extract/kpex.py array $(ARRAY_NAMES)

divider: pl-extract arrays
	$(PYTHON) postlayout/divider.py report -j $(PL_JOBS)
