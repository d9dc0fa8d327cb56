PYTHON_PACKAGES = numpy==2.4.6 matplotlib==3.11.2 klayout==0.30.12
VENV = build/venv
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_OUTPUTS = $(patsubst signoff/%.toml,build/signoff/%,$(SIGNOFF_CONFIGS))

# signoff starts the post scripts with python3 from PATH, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists generated test layout extracted checkerboard check crossings trim-guard datasheet-plots timing write-waveform layout-plots clean

all: check

setup: $(VENV)/ready

$(VENV)/ready: Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

netlists: setup
	python3 scripts/generate_netlists.py
	python3 scripts/generate_benches.py

# the committed netlists and decks must be exactly what their generators type out
generated: netlists
	git diff --exit-code -- circuits benches

# Every drawn block's GDS is built from its script and never committed. The tile script also
# runs Magic's DRC on a few rows and columns of cells and extracts them. The replica sources the
# decoder's script for its word-line driver and the column's for its precharge and mux leg.
LAYOUT_BLOCKS = tile column slice row_decoder replica array
LAYOUT_GDS = $(LAYOUT_BLOCKS:%=build/layout/%.gds)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_GDS)

# Magic goes on after an error in a script, so the GDS is removed first and must exist after
build/layout/%.gds: layout/%.tcl layout/bitcell.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, so Magic has no sky130A technology" >&2; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null
	@test -f $@ || { echo "make: layout/$*.tcl wrote no $@" >&2; exit 1; }

build/layout/column.gds build/layout/slice.gds: layout/column.tcl
build/layout/replica.gds: layout/row_decoder.tcl layout/column.tcl
build/layout/array.gds: build/layout/row_decoder.gds build/layout/replica.gds build/layout/slice.gds \
    build/layout/column.gds layout/column.tcl

# The macro's benches run the array from Magic's extraction with parallel fingers merged and small
# couplings grounded, which the array's own sign-off checks against its full extraction.
extracted: build/extracted/array_reduced.spice

build/extracted/array_reduced.spice: build/layout/array.gds | setup
	signoff extract signoff/array.toml array
	python3 -m reveille.parasitics build/extracted/array.spice $@

test: setup
	python3 -m unittest discover -s tests -t .

checkerboard: netlists extracted
	signoff sim signoff/reveille.toml checkerboard --corner tt_027C_1v80
	python3 scripts/plot_checkerboard.py --corner tt_027C_1v80 \
	    build/signoff/reveille.sim.checkerboard/spec/checkerboard/tt_027C_1v80/checkerboard.txt \
	    doc/checkerboard_tt.png

# the run times are printed even when a sign-off fails, and then the target fails
check: generated test layout extracted
	@status=0; start=$$(date +%s); \
	for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	python3 scripts/bench_times.py $(SIGNOFF_OUTPUTS) || status=1; \
	python3 -m reveille.capacitance build/signoff/slice/netlists/slice.spice || status=1; \
	python3 -m reveille.capacitance build/extracted/array.spice \
	    --nets WL0 WL15 BL0 BLB0 BL15 XREPLICA_RBL XREPLICA_RWL DL0 SAE || status=1; \
	python3 -m reveille.tile build/layout/tile/tile.spice || status=1; \
	python3 scripts/tap_distance.py $(LAYOUT_GDS) || status=1; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	echo "open items in signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
# margins are taken at 1.62 V and the hold SNM at a 0.9 V array rail, as in the specification's rows
CROSSINGS = crossings/reveille_crossings.toml
CROSSINGS_OUT = build/crossings
CROSSINGS_CORES = 2

crossings: netlists extracted
	@status=0; \
	signoff sim $(CROSSINGS) row_decoder column trim_delay power_control wake -j $(CROSSINGS_CORES) \
	    --out $(CROSSINGS_OUT)/blocks || status=1; \
	signoff sim $(CROSSINGS) margins --samples 0 --at vdd=1.62 -j $(CROSSINGS_CORES) \
	    --out $(CROSSINGS_OUT)/margins || status=1; \
	signoff sim $(CROSSINGS) hold --at vret=0.9 -j $(CROSSINGS_CORES) --out $(CROSSINGS_OUT)/hold || status=1; \
	python3 scripts/bench_times.py $(CROSSINGS_OUT)/blocks $(CROSSINGS_OUT)/margins $(CROSSINGS_OUT)/hold || status=1; \
	exit $$status

# the model bench at 1.62 V and 85 C for each process and at the specification's corners, outside CI,
# and the shipped code of a die with its latch offset at 6 sigma
TRIM_GUARD = crossings/trim_conditions.toml
TRIM_GUARD_OUT = build/trim_guard
TRIM_GUARD_CORES = 2

trim-guard: netlists extracted
	@status=0; \
	signoff sim $(TRIM_GUARD) model -j $(TRIM_GUARD_CORES) --out $(TRIM_GUARD_OUT)/trim || status=1; \
	signoff sim signoff/reveille.toml model -j $(TRIM_GUARD_CORES) --out $(TRIM_GUARD_OUT)/corners || status=1; \
	python3 -m reveille.trim_guard $(TRIM_GUARD_OUT)/trim/spec/model $(TRIM_GUARD_OUT)/corners/spec/model || status=1; \
	python3 scripts/bench_times.py $(TRIM_GUARD_OUT)/trim $(TRIM_GUARD_OUT)/corners || status=1; \
	exit $$status

# the first write of the power bench at the slow and fast corners, outside CI, to show WDEN after PRE_B
WRITE_OUT = build/write

write-waveform: netlists extracted
	signoff sim signoff/reveille.toml power --corner ss_n40C_1v62,ff_085C_1v98 -j 2 --out $(WRITE_OUT)
	python3 scripts/plot_write.py doc/write_precharge.png \
	    ss_n40C_1v62=$(WRITE_OUT)/spec/power/ss_n40C_1v62/power.txt \
	    ff_085C_1v98=$(WRITE_OUT)/spec/power/ff_085C_1v98/power.txt

# pictures of the drawn array and slice for the datasheet, outside CI
layout-plots: layout setup
	python3 scripts/plot_layout.py build/layout/array.gds doc/array_layout.png --title "array (layout/array.tcl)" --width 9
	python3 scripts/plot_layout.py build/layout/slice.gds doc/slice_layout.png --title "slice (layout/slice.tcl)" --width 5

# the datasheet's curves from the last full sign-off run, outside CI
datasheet-plots: setup
	python3 scripts/plot_datasheet.py build/signoff/reveille

clean:
	rm -rf build

# the input timing of the control block with its loads, at the slow and fast corners, outside CI
# the rows in the configuration give each bench its corners, so the write time runs at fs as well
TIMING = characterisation/control_timing.toml
TIMING_OUT = build/timing
TIMING_CORES = 2

timing: setup
	@status=0; \
	signoff sim $(TIMING) input_timing write_time -j $(TIMING_CORES) --out $(TIMING_OUT) || status=1; \
	python3 scripts/bench_times.py $(TIMING_OUT) || status=1; \
	exit $$status
