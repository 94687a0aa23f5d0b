# ----------------------------------------------------------------------------
# Makefile      kobolt mixer benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/kobolt.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: test gain bench signoff plots pending crossings clean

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

# every bench at the process crossings, outside CI, recorded in doc/crossings.rst
crossings:
	$(PYTHON) corners/crossings.py

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
