"""Library views made from the extracted cells: Liberty (liberty.py), its regeneration check
(libcheck.py) and the datasheets (datasheet.py). A package, imported as `from views import
liberty`, so that the PyPI liberty-parser (top-level `liberty`) stays importable beside it."""
