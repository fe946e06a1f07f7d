# Mausel build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRESETS := build/benches/preset_inverse.inc

.PHONY: all build netlists benches layout rules test unit signoff pending crossings model-long plots clean

all: build
	$(SIGNOFF) sim signoff/mausel.toml function --corner tt

include rtl/Makefile.inc

build: rtl netlists benches layout

# Regenerate the typed-out netlists and decks; they are committed, so a diff means a stale copy
netlists:
	$(PYTHON) spice/colpair.py
	$(PYTHON) spice/row_decoder.py
	$(PYTHON) spice/mausel.py

benches: $(PRESETS)
	$(PYTHON) benches/macro_decks.py

$(PRESETS): benches/states.py
	$(PYTHON) benches/states.py build/benches

# Draw the column and its blocks into build/gds
# (python3 layout/column.py --png doc/column.png redraws the committed picture)
layout:
	$(PYTHON) layout/column.py

# Measure LU.b and the wide-metal spacing on the drawn column
rules: layout
	$(PYTHON) layout/rules.py build/gds/column.gds column

unit:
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
crossings: benches
	$(PYTHON) benches/crossings.py

# March C- and 10,000 random accesses through the model in each range; writes doc/model_runs.rst
model-long:
	$(PYTHON) model/long.py

# The datasheet's plots from the last sign-off run; RUN names it in each title
plots:
	$(if $(RUN),,$(error give RUN, the name of the run, for example RUN="CI run of commit 1234567"))
	$(PYTHON) doc/plots.py build/signoff/mausel/spec/values.csv --run "$(RUN)"

clean:
	rm -rf build
