# ------------------------------------------------------------------------
# Makefile  rowsieve build, benches and sign-off
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each macro run holds about 2.5 GB while ngspice expands the kit's devices,
# so at most 7 run at once to stay within 24 GB.
JOBS    ?= $(shell n=$$(nproc); [ $$n -gt 7 ] && n=7; echo $$n)

.PHONY: all layout layout_png pattern test build unit signoff netlists column tables corner_sweep sizing sizing_confirm sizing_compare clean crossings sizing_confirm_offset

# drawn column, then the pattern at the typical corner
all: layout pattern

pattern: layout
	$(SIGNOFF) sim signoff/rowsieve.toml pattern --corner tt --out build/sim_pattern

# generated sources rebuilt and compared, the column drawn, unit tests, then
# every configuration
test: build unit signoff

build: netlists layout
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

# ------------------------------------------------------------------------
# drawn critical column, GDS in build/gds
# ------------------------------------------------------------------------
layout:
	$(PYTHON) layout/rowsieve_column.py

# picture of the drawn column, committed as doc/column_layout.png
layout_png:
	$(PYTHON) layout/rowsieve_column.py --png

# column characterisation at the typical corner
column: layout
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

CROSSINGS_CORES ?= 1

# shortest bench of every block at each crossing corner, logs into runs/crossings
crossings: layout
	@mkdir -p build/crossings/logs runs/crossings/logs
# signoff cuts the column's printed line short, so its ngspice log is kept too
	@status=0; \
	for bench in butterfly write_margin offset column read; do \
	    for corner in ss_cold ff_hot_low ff_hot_rc_high ss_cold_rc_low; do \
	        name=$${bench}_$$corner; \
	        $(SIGNOFF) sim runs/crossings/crossings.toml $$bench --corner $$corner -j $(CROSSINGS_CORES) \
	            --out build/crossings/$$bench/$$corner > build/crossings/logs/$$name.log 2>&1 || status=1; \
	        cat build/crossings/logs/$$name.log; \
	        cp build/crossings/logs/$$name.log runs/crossings/logs/; \
	        values=build/crossings/$$bench/$$corner/spec/values.csv; \
	        rm -f runs/crossings/logs/$$name.csv; \
	        if [ -n "$$(tail -n +2 $$values 2>/dev/null)" ]; then cp $$values runs/crossings/logs/$$name.csv; fi; \
	        rm -f runs/crossings/logs/$$name.run.log; \
	        if [ $$bench = column ]; then \
	            cp build/crossings/$$bench/$$corner/spec/$$bench/$$corner/run.log runs/crossings/logs/$$name.run.log; \
	        fi; \
	    done; \
	done; \
	exit $$status

# offset part of the 200-sample confirmation, on the present output latch
sizing_confirm_offset:
	$(PYTHON) -m rowsieve.sizing.confirm --figures offset_mv --workers 2 --out runs/sizing/confirmation_offset.csv
