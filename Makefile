# Mausel build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PRESETS := build/benches/preset_inverse.inc

.PHONY: all build netlists benches test unit signoff pending clean

all: build
	$(SIGNOFF) sim signoff/mausel.toml function --corner tt

include rtl/Makefile.inc

build: rtl netlists benches

# Regenerate the typed-out netlists and decks; they are committed, so a diff means a stale copy
netlists:
	$(PYTHON) spice/colpair.py
	$(PYTHON) spice/row_decoder.py
	$(PYTHON) spice/mausel.py

benches: $(PRESETS)
	$(PYTHON) benches/macro_decks.py

$(PRESETS): benches/states.py
	$(PYTHON) benches/states.py build/benches

unit:
	$(PYTHON) -m pytest -q tests

test: build unit signoff pending

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
