# ------------------------------------------------------------------------
# Makefile  rowsieve build, benches and sign-off
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each macro run holds about 2.5 GB while ngspice expands the kit's devices,
# so at most 7 run at once to stay within 24 GB.
JOBS    ?= $(shell n=$$(nproc); [ $$n -gt 7 ] && n=7; echo $$n)

.PHONY: all pattern test build unit signoff netlists column tables corner_sweep sizing sizing_confirm sizing_compare clean

# pattern at the typical corner
all: pattern

pattern:
	$(SIGNOFF) sim signoff/rowsieve.toml pattern --corner tt --out build/sim_pattern

# generated sources rebuilt and compared, unit tests, then every configuration
test: build unit signoff

build: netlists
	git diff --exit-code --stat -- circuits benches

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------
# generated netlists and decks
# ------------------------------------------------------------------------
netlists:
	$(PYTHON) circuits/make_column.py
	$(PYTHON) circuits/make_macro.py
	$(PYTHON) benches/make_benches.py

# column characterisation at the typical corner
column:
	$(SIGNOFF) sim signoff/rowsieve.toml column --corner tt --out build/sim_column

# ------------------------------------------------------------------------
# yield sizing of the bitcell and sense amplifier
# ------------------------------------------------------------------------

# gm/ID and delay tables of nfet_01v8 and pfet_01v8
tables:
	$(PYTHON) -m rowsieve.sizing.tables

# nominal sweep of the sized cell, 5 processes x 2 temperatures at 1.62 V
corner_sweep:
	$(PYTHON) -m rowsieve.sizing.corners

# 20 generations of 20 candidates; writes runs/sizing/ and circuits/rowsieve_sizes.sp
sizing:
	$(PYTHON) -m rowsieve.sizing --workers 4

# 200 samples of the chosen sizes at 5 processes x 2 temperatures, 1.62 V
sizing_confirm:
	$(PYTHON) -m rowsieve.sizing.confirm --workers 4

# 500-sample Monte Carlo on one population of 20 against the clustered front
sizing_compare:
	$(PYTHON) -m rowsieve.sizing.compare --workers 4

clean:
	rm -rf build
