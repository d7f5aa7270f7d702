# Rule table: regenerate rules/sg13g2.yaml from the kit's DRC deck.
# Included by the main Makefile (`include rules/rules.mk`).
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

rules/sg13g2.yaml: rules/wanted.txt nicel/rules.py
	$(PYTHON) -m nicel.rules --wanted rules/wanted.txt --out $@
