# ----------------------------------------------------------------------------
# Makefile      kobolt mixer benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/kobolt.toml
PYTHON  ?= python3
CORNER  ?= tt
DRAWN   := kobolt_gm kobolt_pair kobolt_load

.PHONY: test gain bench signoff plots layout layout-png pending crossings crossings-schematic clean

# unit tests of the tester procedure and measurements
test:
	$(PYTHON) -m pytest -q tests

# main job: conversion gain at the typical corner
gain:
	signoff sim $(CONFIG) gain --corner $(CORNER)

# any bench at one corner: make bench BENCH=trim CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

# every bench at the process crossings, outside CI, recorded in doc/
crossings:
	$(PYTHON) corners/crossings.py

crossings-schematic:
	$(PYTHON) corners/crossings.py --schematic

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# drawn cells into build/gds
layout:
	$(PYTHON) layout/kobolt_layout.py

# committed PNG views of the drawn cells
layout-png: layout
	$(PYTHON) layout/plot_layout.py $(DRAWN)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
