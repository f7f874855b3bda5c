# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of Taflo
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/taflo.toml
CORNER  ?= tt

BENCHES := lock step amplifier startup trimmed core_tc converter divider oscillator reference

.PHONY: all test unit signoff pending $(BENCHES)

all: test

# One bench at one corner
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, then the open list
signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status
