PYTHON_PACKAGES = numpy==2.4.6 matplotlib==3.11.2
VENV = build/venv
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff starts the post scripts with python3 from PATH, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists generated test layout checkerboard check clean

all: check

setup: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

netlists: setup
	python3 scripts/generate_netlists.py
	python3 scripts/generate_benches.py

# the committed netlists and decks must be exactly what their generators type out
generated: netlists
	git diff --exit-code -- circuits benches

# the slice's GDS is built from its script and never committed
layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, so Magic has no sky130A technology" >&2; exit 1; }
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl </dev/null

test: setup
	python3 -m unittest discover -s tests -t .

checkerboard: netlists
	signoff sim signoff/reveille.toml checkerboard --corner tt_027C_1v80
	python3 scripts/plot_checkerboard.py --corner tt_027C_1v80 \
	    build/signoff/reveille.sim.checkerboard/spec/checkerboard/tt_027C_1v80/checkerboard.txt \
	    doc/checkerboard_tt.png

check: generated test layout
	@for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || exit 1; \
	    python3 scripts/bench_times.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done
	@echo "open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
