# ------------------------------------------------------------------------
# Makefile  rowsieve build, benches and sign-off
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

# The configurations run side by side, the macro's first because it runs
# longest. Each of the others takes SIDE_JOBS cores, and the macro's takes
# all but one such share, because the bank's finishes within minutes and
# the column's long before the macro's. Memory must hold 2.5 GB a macro run
# after SIDE_GB for the others, because ngspice holds that much while it
# expands the kit's devices.
MACRO_CONFIG := signoff/rowsieve.toml
CONFIGS      := $(MACRO_CONFIG) $(filter-out $(MACRO_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SIDE_JOBS    ?= 1
SIDE_GB      ?= 2
RUN_GB       := 2.5
JOBS         ?= $(shell awk -v cores=$$(nproc) -v side=$(words $(wordlist 2,99,$(CONFIGS))) \
                    -v side_jobs=$(SIDE_JOBS) -v side_gb=$(SIDE_GB) -v run_gb=$(RUN_GB) \
                    '/^MemTotal:/ { by_cores = cores - (side > 0) * side_jobs; \
                                    by_memory = int(($$2 / 1048576 - side_gb) / run_gb); \
                                    jobs = by_cores < by_memory ? by_cores : by_memory; \
                                    print (jobs < 1 ? 1 : jobs) }' /proc/meminfo)
SIGNOFF_LOGS := build/signoff_logs

.PHONY: all layout layout_png pair_imbalance pattern test build unit signoff netlists column tables corner_sweep sizing sizing_confirm sizing_compare clean crossings sizing_confirm_offset bist_cosim bist bist_one_background reset flow failure_tail wirecap wirecap_extract wirecap_chains pattern_tolerance

# drawn column, then the pattern at the typical corner
all: layout pattern

pattern: layout
	$(SIGNOFF) sim signoff/rowsieve.toml pattern --corner tt --out build/sim_pattern

# generated sources rebuilt and compared, the blocks drawn, then the unit
# tests beside every configuration
test: build
	$(MAKE) --no-print-directory -j2 unit signoff

build: netlists layout
	git diff --exit-code --stat -- circuits benches

unit:
	$(PYTHON) -m pytest -q

# each configuration's output goes to its own log, printed whole at the end
signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); jobs=$(SIDE_JOBS); \
	    [ $$config = $(MACRO_CONFIG) ] && jobs=$(JOBS); \
	    echo "signoff run $$config -j $$jobs, log in $(SIGNOFF_LOGS)/$$name.log"; \
	    rm -f $(SIGNOFF_LOGS)/$$name.status; \
	    ( env -u MAKEFLAGS -u MFLAGS $(SIGNOFF) run $$config -j $$jobs > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo; echo "==== $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || { echo "$$config failed"; status=1; }; \
	done; \
	exit $$status

# ------------------------------------------------------------------------
# generated netlists and decks
# ------------------------------------------------------------------------
netlists:
	$(PYTHON) circuits/make_column.py
	$(PYTHON) circuits/make_bank.py
	$(PYTHON) circuits/make_macro.py
	$(PYTHON) benches/make_benches.py

# ------------------------------------------------------------------------
# drawn blocks, GDS in build/gds, and their extractions at each corner in
# build/CORNER, which the models configuration simulates
# ------------------------------------------------------------------------
layout:
	$(PYTHON) layout/rowsieve_column.py
	$(PYTHON) layout/rowsieve_bank.py
	$(PYTHON) layout/rowsieve_row_decoder.py
	$(PYTHON) layout/rowsieve_data_io.py
	$(SIGNOFF) extract signoff/rowsieve_column.toml rowsieve_column
	$(PYTHON) layout/pair_imbalance.py
	$(PYTHON) layout/extract_corners.py rowsieve_column build/gds/rowsieve_column.gds \
	    --table build/corners/rowsieve_column.csv
	$(SIGNOFF) extract signoff/rowsieve_bank.toml rowsieve_bank
	$(PYTHON) layout/extract_corners.py rowsieve_bank build/gds/rowsieve_bank.gds \
	    --table build/corners/rowsieve_bank.csv
	$(SIGNOFF) extract signoff/rowsieve_row_decoder.toml rowsieve_row_decoder
	$(PYTHON) layout/extract_corners.py rowsieve_row_decoder build/gds/rowsieve_row_decoder.gds \
	    --table build/corners/rowsieve_row_decoder.csv
	$(SIGNOFF) extract signoff/rowsieve_data_io.toml rowsieve_data_io
	$(PYTHON) layout/extract_corners.py rowsieve_data_io build/gds/rowsieve_data_io.gds \
	    --table build/corners/rowsieve_data_io.csv

# picture of the drawn column and the bank's edge, committed as
# doc/column_layout.png
layout_png:
	$(PYTHON) layout/rowsieve_bank.py --png

# wire capacitance of each matched pair, from the column's extraction
pair_imbalance: layout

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

# read and column benches with the column's and the bank's wire capacitance
# scaled to the corner's cap, two lanes of one core, logs into
# runs/crossings/wirecap
WIRECAP_RUNS := ff_hot_rc_high:high ss_cold:high ss_hot:high ss_cold_rc_low:low ff_hot_low:low ff_cold:low

wirecap_extract: layout
	@mkdir -p build/wirecap/logs runs/crossings/wirecap/logs
	$(SIGNOFF) extract runs/crossings/crossings.toml rowsieve_column rowsieve_bank --to build/wirecap/extracted --out build/wirecap/extract_log
	$(PYTHON) layout/scale_extraction.py
	$(PYTHON) layout/scale_extraction.py --source build/wirecap/extracted/rowsieve_bank.spice

wirecap: wirecap_extract
	@for cap in high low; do \
	    ( for run in $(WIRECAP_RUNS); do \
	        corner=$${run%%:*}; [ $${run##*:} = $$cap ] || continue; \
	        for bench in column read; do \
	            $(SIGNOFF) sim runs/crossings/wirecap.toml $$bench --corner $$corner -D wirecap=$$cap -j 1 \
	                --out build/wirecap/sim/$$bench/$$corner > build/wirecap/logs/$${bench}_$$corner.log 2>&1; \
	            echo $$? > build/wirecap/logs/$${bench}_$$corner.status; \
	        done; \
	      done ) & \
	done; wait
	@status=0; out=runs/crossings/wirecap/wirecap.csv; \
	printf 'crossing,wirecap,bench,figure,value,unit\n' > $$out; \
	for run in $(WIRECAP_RUNS); do \
	    c=$${run%%:*}; w=$${run##*:}; logs=build/wirecap/logs; \
	    for bench in column read; do \
	        cat $$logs/$${bench}_$$c.log; cp $$logs/$${bench}_$$c.log runs/crossings/wirecap/logs/; \
	        [ "$$(cat $$logs/$${bench}_$$c.status)" = 0 ] || status=1; \
	    done; \
	    cp build/wirecap/sim/read/$$c/spec/values.csv runs/crossings/wirecap/logs/read_$$c.csv || status=1; \
	    cp build/wirecap/sim/column/$$c/spec/column/$$c/run.log runs/crossings/wirecap/logs/column_$$c.run.log || status=1; \
	    tail -n +2 runs/crossings/wirecap/logs/read_$$c.csv | awk -F, -v c=$$c -v w=$$w '{print c "," w ",read," $$1 "," $$3 "," $$4}' >> $$out; \
	    grep -E '^[a-z0-9_]+ = ' runs/crossings/wirecap/logs/column_$$c.run.log | awk -v c=$$c -v w=$$w \
	        '{u=""; if ($$1 ~ /_ps$$/) u="ps"; if ($$1 ~ /_mv$$/) u="mV"; print c "," w ",column," $$1 "," $$3 "," u}' >> $$out; \
	done; \
	exit $$status

# the read at ss_cold and high cap with each delay chain of
# runs/crossings/wirecap/chains and the product's, every cell nominal and
# one cell 4 sigma weak in read current, one core a run, logs into
# runs/crossings/wirecap/logs. The weak cell sits on row 8 of column 12,
# the inner column with the least split there.
WIRECAP_CHAINS := long_first_stage:runs/crossings/wirecap/chains/long_first_stage.sp \
                  longer_first_stage:runs/crossings/wirecap/chains/longer_first_stage.sp \
                  plain:runs/crossings/wirecap/chains/plain.sp product:circuits/rowsieve_delay_chain.sp
WEAK_CELL := --row 8 --bit 12

wirecap_chains: wirecap_extract
	$(PYTHON) layout/weak_cell.py $(WEAK_CELL)
	@for bench in read read_weak; do \
	    for entry in $(WIRECAP_CHAINS); do \
	        name=$${bench}_$${entry%%:*}; \
	        ( $(SIGNOFF) sim runs/crossings/wirecap.toml $$bench --corner ss_cold -D wirecap=high -D chain=$${entry#*:} -j 1 \
	            --out build/wirecap/sim/chains/$$name > build/wirecap/logs/$$name.log 2>&1; \
	          echo $$? > build/wirecap/logs/$$name.status ) & \
	    done; \
	done; wait
	@status=0; out=runs/crossings/wirecap/chains.csv; printf 'chain,cell,figure,value,unit\n' > $$out; \
	for bench in read read_weak; do \
	    for entry in $(WIRECAP_CHAINS); do \
	        chain=$${entry%%:*}; name=$${bench}_$$chain; logs=build/wirecap/logs; \
	        cat $$logs/$$name.log; cp $$logs/$$name.log runs/crossings/wirecap/logs/; \
	        [ "$$(cat $$logs/$$name.status)" = 0 ] || status=1; \
	        cp build/wirecap/sim/chains/$$name/spec/values.csv runs/crossings/wirecap/logs/$$name.csv || status=1; \
	        tail -n +2 runs/crossings/wirecap/logs/$$name.csv | awk -F, -v c=$$chain -v w=$$bench \
	            '{print c "," (w == "read" ? "nominal" : "weak") "," $$1 "," $$3 "," $$4}' >> $$out; \
	    done; \
	done; \
	exit $$status

# offset part of the 200-sample confirmation, on the present output latch
sizing_confirm_offset:
	$(PYTHON) -m rowsieve.sizing.confirm --figures offset_mv --workers 2 --out runs/sizing/confirmation_offset.csv

# ------------------------------------------------------------------------
# the model's read SNM tail against counted Monte Carlo failures, where they
# can be counted (tt, 0.28 V, 125 C), written to runs/failure/
# ------------------------------------------------------------------------
failure_tail:
	@mkdir -p runs/failure
	$(PYTHON) -m rowsieve.model tailcheck --process tt --vdd 0.28 --temp 125 --samples 2000 --seed 301 --workers 3

# ------------------------------------------------------------------------
# self-test sequencer: cocotb bench, reset test and stock ORFS flow
# ------------------------------------------------------------------------
bist:
	$(PYTHON) benches/bist/run_bist.py

# the same bench with one background, its table into runs/bist_one_background
bist_one_background:
	@mkdir -p runs/bist_one_background
	$(PYTHON) benches/bist/run_bist.py --backgrounds 1 > build/bist_one_background.txt
	cp build/bist_one_background.txt runs/bist_one_background/coverage.txt

reset:
	$(PYTHON) benches/reset/run_reset.py

flow:
	sh flow/run_flow.sh

# ------------------------------------------------------------------------
# mixed-signal March C-, sequencer in Icarus through d_cosim into the
# transistor macro at ss_cold and ff_cold, logs into runs/bist_cosim
# ------------------------------------------------------------------------
bist_cosim: layout
	@mkdir -p build/bist_cosim runs/bist_cosim/logs
	iverilog -g2012 -o build/bist_cosim/rowsieve_bist_cosim.vvp \
	    rtl/rowsieve_bist.sv benches/bist_cosim/rowsieve_bist_cosim.sv
	@status=0; \
	for corner in ss_cold ff_cold; do \
	    ( $(SIGNOFF) sim runs/bist_cosim/bist_cosim.toml bist_cosim --corner $$corner -j 1 \
	        --out build/bist_cosim/$$corner > build/bist_cosim/$$corner.log 2>&1; \
	      echo $$? > build/bist_cosim/$$corner.status ) & \
	done; \
	wait; \
	for corner in ss_cold ff_cold; do \
	    cat build/bist_cosim/$$corner.log; \
	    cp build/bist_cosim/$$corner.log runs/bist_cosim/logs/; \
	    cp build/bist_cosim/$$corner/spec/bist_cosim/$$corner/run.log runs/bist_cosim/logs/$$corner.run.log || status=1; \
	    [ "$$(cat build/bist_cosim/$$corner.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------
# pattern at ss_cold at the default truncation tolerance and at trtol=1,
# side by side, logs into runs/pattern_tolerance
# ------------------------------------------------------------------------
pattern_tolerance: layout
	@mkdir -p build/pattern_tolerance runs/pattern_tolerance/logs
	sed -e 's|^\.include \.\./circuits/|.include ../../circuits/|' \
	    -e 's|^\.tran |.options trtol=1\n.tran |' benches/pattern.sp > build/pattern_tolerance/pattern.sp
	grep -q '^\.options trtol=1' build/pattern_tolerance/pattern.sp
	@status=0; \
	for bench in pattern_default pattern_trtol; do \
	    ( $(SIGNOFF) sim runs/pattern_tolerance/pattern_tolerance.toml $$bench --corner ss_cold -j 1 \
	        --out build/pattern_tolerance/$$bench > build/pattern_tolerance/$$bench.log 2>&1; \
	      echo $$? > build/pattern_tolerance/$$bench.status ) & \
	done; \
	wait; \
	for bench in pattern_default pattern_trtol; do \
	    cat build/pattern_tolerance/$$bench.log; \
	    cp build/pattern_tolerance/$$bench.log runs/pattern_tolerance/logs/; \
	    grep -E '^(bits_correct|wordline_errors|wl_unselected_peak_mv) = ' \
	        build/pattern_tolerance/$$bench/spec/$$bench/ss_cold/run.log > runs/pattern_tolerance/logs/$$bench.figures || status=1; \
	    tail -n 3 build/pattern_tolerance/$$bench/spec/$$bench/ss_cold/run.log >> runs/pattern_tolerance/logs/$$bench.figures; \
	    [ "$$(cat build/pattern_tolerance/$$bench.status)" = 0 ] || status=1; \
	done; \
	exit $$status
