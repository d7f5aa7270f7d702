# Rule tables: regenerate rules/sg13g2.yaml from the kit's DRC deck and rules/devices.yaml
# (device parameter limits) from the kit's PCell code and tech file.
# Included by the main Makefile (`include rules/rules.mk`).

rules/sg13g2.yaml: rules/wanted.txt nicel/rules.py | $(VENV)/.ok
	$(PYTHON) -m nicel.rules --wanted rules/wanted.txt --out $@

rules/devices.yaml: nicel/devrules.py | $(VENV)/.ok
	$(PYTHON) -m nicel.devrules --out $@

cells: rules/devices.yaml
