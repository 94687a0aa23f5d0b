# ----------------------------------------------------------------------------
# Makefile      kobolt mixer benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/kobolt.toml
PYTHON  ?= python3
CORNER  ?= tt
DRAWN   := kobolt_gm kobolt_pair kobolt_lo kobolt_vgbias kobolt_load kobolt
CELLS   ?= kobolt

.PHONY: test gain bench signoff datasheet layout layout-png antenna pending crossings crossings-schematic crossings-model crossings-margin noise-transient balance large-signal blocker clean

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

# the model bench alone at the crossings, into doc/crossings_model.rst
crossings-model:
	$(PYTHON) corners/crossings.py --bench model

# the bias generator's headroom bench alone at the crossings, into doc/crossings_margin.rst
crossings-margin:
	$(PYTHON) corners/crossings.py --bench margin

# seeded transient noise of the whole mixer at tt, outside CI, recorded in doc/
noise-transient:
	signoff sim corners/noise_transient.toml noise_transient --corner tt --at temp=27 --at vdd=1.8 --out build/noise_transient

# transconductor and load balance on the schematics, outside CI, into doc/balance.rst
balance:
	$(PYTHON) corners/balance.py

# large-signal bench at all twelve points and the crossings, outside CI, into
# doc/large_signal.rst; three simulations at a time
large-signal:
	nice -n 10 $(PYTHON) -m kobolt.large_signal record large_signal

# blocker level for 1 dB of desensitisation at tt, ss and ff, into doc/blocker.rst
blocker:
	nice -n 10 $(PYTHON) -m kobolt.large_signal record blocker

# datasheet plots and tables from the last sign-off run and a typical model run
DATASHEET_RUN := build/datasheet

datasheet: layout-png
	KOBOLT_DATASHEET=1 signoff sim $(CONFIG) model --corner tt --at temp=27 --at vdd=1.8 --out $(DATASHEET_RUN)
	$(PYTHON) doc/datasheet.py

# drawn cells into build/gds
layout:
	$(PYTHON) layout/kobolt_layout.py

# Magic's antenna check on drawn cells: make antenna CELLS="kobolt_gm kobolt_pair"
antenna: layout
	$(PYTHON) -m kobolt.antenna $(CELLS)

# committed PNG views of the drawn cells
layout-png: layout
	$(PYTHON) layout/plot_layout.py $(DRAWN)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
