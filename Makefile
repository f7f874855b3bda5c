# ----------------------------------------------------------------------------
# Makefile  Benches, tests and sign-off of Taflo
# ----------------------------------------------------------------------------

SIGNOFF   ?= signoff
PYTHON    ?= python3
PYTHON_EXE ?= python3
CONFIG    := signoff/taflo.toml
CORNER    ?= tt

BENCHES := amplifier chopper startup standby rotation trimmed model reach core_values vref_charge switch_leakage cascode core_tc converter divider oscillator reference power logic

.PHONY: all test unit layout extracted picture signoff pending span crossings end_mismatch ripple ramp model_code model_temperature model_search model_records noise line step plots lock $(BENCHES)

all: test

# One bench at one corner, on the drawn core
$(BENCHES): extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Main job: one lock run from an empty hold capacitor
lock: extracted
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --at hold=0

# Search logic through the stock OpenROAD flow, no corners
.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# Routed search logic picture, from a flow run of its own
.PHONY: flow_picture
flow_picture:
	$(PYTHON) -m taflo.flow build/flow
	$(PYTHON_EXE) tools/flow_picture.py build/flow/results/sky130hd/taflo_search/base/6_final.gds doc/search_layout.png

# Drawn core
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

# Extracted core with the generic-poly body capacitance
extracted: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) tools/core_extracted.py

# Layout picture
picture: layout
	$(PYTHON_EXE) layout/core.py build/gds/core.gds --png doc/core_layout.png

# Records outside CI
span: extracted
	$(PYTHON) tools/corner_span.py span --document doc/corners.rst

crossings: extracted
	$(PYTHON) tools/corner_span.py crossings --document doc/corners.rst

# Both ends run even when one misses a row
end_mismatch: extracted
	status=0; \
	$(SIGNOFF) sim $(CONFIG) trimmed --corner ss_cold --samples 5 --at vdd=1.62 --at temp=0 || status=1; \
	$(SIGNOFF) sim $(CONFIG) trimmed --corner ff_hot --samples 5 --at vdd=1.98 --at temp=70 || status=1; \
	exit $$status

# Fastest loop at its trim code
ripple: extracted
	$(SIGNOFF) sim $(CONFIG) lock --corner ss_cold --samples 5 --at code=62

# Model curves and searches into doc/records
model_code: extracted
	$(PYTHON) tools/model_records.py code

model_temperature: extracted
	$(PYTHON) tools/model_records.py temperature

model_search: extracted
	$(PYTHON) tools/model_records.py search

# All three, each corner run once
model_records: extracted
	$(PYTHON) tools/model_records.py code temperature search

# Measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, then the open list
signoff: extracted
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit extracted
	status=0; \
	for config in signoff/core.toml $(CONFIG); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# Datasheet records outside CI
noise: extracted
	$(SIGNOFF) sim runs/records.toml $@ --corner tt

# Code step and return at the three step codes of one corner
step: extracted
	$(SIGNOFF) sim runs/records.toml step --corner $(CORNER) --at code=2,30,57 --out build/records/step_$(CORNER)

# Line transient at each corner, each in its own run folder
line: extracted
	status=0; \
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim runs/records.toml line --corner $$corner --out build/records/line_$$corner || status=1; \
	done; \
	exit $$status

# Supply ramp with EN tied high at the two end corners, each at its trim code
ramp: extracted
	status=0; \
	$(SIGNOFF) sim runs/records.toml ramp --corner ss_cold --at code=62 --out build/records/ramp_ss_cold || status=1; \
	$(SIGNOFF) sim runs/records.toml ramp --corner ff_hot --at code=2 --out build/records/ramp_ff_hot || status=1; \
	exit $$status

# Datasheet curves from the records, Matplotlib needed
plots:
	$(PYTHON) tools/datasheet_plots.py plots
