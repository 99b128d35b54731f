CARGO ?= cargo
DESIGN ?= designs/dpccii.toml
TOOL := target/release/captune_sizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

CONFIGURATION := signoff/dpccii.toml signoff/dpccii.limits.toml

.PHONY: all views window predictions test unit-test layout-check pictures misses signoff signoff-extracted fixtures table-report sizing-report characterisation table-speed clean

all: build/gmid/.done window build/.sized build/.views

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

build/.sized: $(TOOL) $(DESIGN) $(CONFIGURATION) build/gmid/.done
	$(TOOL) size --design $(DESIGN) --out build
	touch $@

build/.views: $(TOOL) $(DESIGN) build/.sized
	$(TOOL) build --design $(DESIGN) --out build
	touch $@

# Only the sweep's own sources remake the tables.
build/gmid/.done: $(shell find src/gmid -name '*.rs') src/ngspice.rs src/device.rs | $(TOOL)
	$(TOOL) tables --out build/gmid --runs build/runs/gmid
	touch $@

# The window fails the build when vcm falls outside it at any corner.
window: build/gmid/.done $(DESIGN)
	$(TOOL) window --design $(DESIGN) --tables build/gmid > build/window.txt; \
	status=$$?; cat build/window.txt; exit $$status

predictions: build/.sized
	$(TOOL) predictions --design $(DESIGN)

# refresh the committed netlists and LEF from a fresh build
views: build/.views build/.sized
	cp build/netlist/*.spice netlist/
	cp build/lef/*.lef lef/

unit-test: build/gmid/.done build/.sized
	$(CARGO) test --release --locked -- --nocapture

# The guard ring and dummy check on the GDS of every drawn cell
layout-check: build/.views
	$(TOOL) layout-check --gds build/gds

# A picture of each drawn cell, for looking at
pictures: build/.views
	mkdir -p build/pictures
	for gds in build/gds/*.gds; do \
		cell=$$(basename $$gds .gds); \
		$${PYTHON_EXE:-python3} scripts/picture.py $$gds $$cell build/pictures/$$cell.png || exit 1; \
	done

# Listed misses are ignored tests: they print their figures and fail no build.
misses: build/gmid/.done
	$(CARGO) test --release --locked --no-fail-fast -- --ignored --nocapture

# The small tt table that unit tests read in place of the full sweep
fixtures: $(TOOL)
	$(TOOL) tables --corners tt --temps 27 --lengths 0.5,1 --out tests/fixtures/gmid --runs build/runs/fixture
	rm -f tests/fixtures/gmid/passives.tsv

table-report: build/gmid/.done
	$(TOOL) table-report --tables build/gmid --out reports \
		--run "commit $$(git rev-parse --short HEAD) of $$(git log -1 --format=%cs)"

sizing-report: build/.sized
	$(TOOL) size --design $(DESIGN) --out build --report reports --record designs/dpccii_runs.md \
		--run "commit $$(git rev-parse --short HEAD) of $$(git log -1 --format=%cs)"

# The grid of signoff/characterisation.toml, outside CI: every bench at every
# corner of the operating range on the schematic, then the note.
characterisation: build/.views build/.sized
	start=$$(date +%s); \
	signoff run signoff/characterisation.toml -D dpccii_layout= --only spec > build/characterisation.txt 2>&1; \
	wall=$$(( $$(date +%s) - start )); tail -n 3 build/characterisation.txt; \
	$(TOOL) characterisation --cores $$(nproc) --wall $$wall --out reports \
		--not-measured "area=the grid runs on the schematic" \
		--run "signoff run of $$(date +%F) on the design of commit $$(git rev-parse --short HEAD)"

table-speed: $(TOOL)
	$(CARGO) run --release --locked --example table_speed

# The verdict goes to build/signoff.txt too, whose group times the CI table shows.
# CI runs the block's rows on its schematic, and the checks of the block's
# layout in a second run of their own.
signoff: build/.views
	signoff run signoff/dpccii.toml -D dpccii_layout= > build/signoff.txt 2>&1; \
	status=$$?; cat build/signoff.txt; \
	signoff run signoff/dpccii.toml --only drc,lvs,pex,lef --out build/signoff/dpccii_layout \
		> build/signoff_layout.txt 2>&1 || status=1; \
	cat build/signoff_layout.txt; exit $$status

# The whole sign-off, every row on the RC-extracted block, outside CI
signoff-extracted: build/.views
	signoff run signoff/dpccii.toml > build/signoff_extracted.txt 2>&1; \
	status=$$?; cat build/signoff_extracted.txt; exit $$status

# Each runs even when one before it fails, so that one CI run shows all.
# Each step's wall time goes to build/stage_times for the CI table.
test: build/.views
	status=0; : > build/stage_times; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory unit-test || status=1; \
	echo "unit tests|$$(( $$(date +%s) - start ))" >> build/stage_times; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory layout-check || status=1; \
	echo "layout check|$$(( $$(date +%s) - start ))" >> build/stage_times; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff run|$$(( $$(date +%s) - start ))" >> build/stage_times; \
	exit $$status

clean:
	rm -rf build target
