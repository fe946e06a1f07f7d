# Mausel build and test

# Run every script in the project's own virtual environment, made from requirements.txt
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRESETS := build/benches/preset_inverse.inc

.PHONY: all venv build netlists benches layout rules test unit signoff pending crossings model-long plots clean

all: build
	$(SIGNOFF) sim signoff/mausel.toml function --corner tt

include rtl/Makefile.inc

build: venv rtl netlists benches layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Regenerate the typed-out netlists and decks; they are committed, so a diff means a stale copy
netlists: | venv
	$(PYTHON) spice/colpair.py
	$(PYTHON) spice/row_decoder.py
	$(PYTHON) spice/mausel.py

benches: $(PRESETS) | venv
	$(PYTHON) benches/macro_decks.py

$(PRESETS): benches/states.py | venv
	$(PYTHON) benches/states.py build/benches

# Draw the column and its blocks into build/gds
# (python3 layout/column.py --png doc/column.png redraws the committed picture)
layout: | venv
	$(PYTHON) layout/column.py

# Measure LU.b and the wide-metal spacing on the drawn column
rules: layout
	$(PYTHON) layout/rules.py build/gds/column.gds column

unit: | venv
	$(PYTHON) -m pytest -q tests

test: build unit rules signoff pending

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst
crossings: benches | venv
	$(PYTHON) benches/crossings.py

# March C- and 10,000 random accesses through the model in each range; writes doc/model_runs.rst
model-long: | venv
	$(PYTHON) model/long.py

# The datasheet's plots from the last sign-off run; RUN names it in each title
plots: | venv
	$(if $(RUN),,$(error give RUN, the name of the run, for example RUN="CI run of commit 1234567"))
	$(PYTHON) doc/plots.py build/signoff/mausel/spec/values.csv --run "$(RUN)"

clean:
	rm -rf build
