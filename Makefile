CARGO ?= cargo
DESIGN ?= designs/dpccii.toml
TOOL := target/release/captune_sizer
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')

.PHONY: all views test unit-test signoff clean

all: build/.views

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

build/.views: $(TOOL) $(DESIGN)
	$(TOOL) build --design $(DESIGN) --out build
	touch $@

# refresh the committed netlists and LEF from a fresh build
views: build/.views
	cp build/netlist/*.spice netlist/
	cp build/lef/*.lef lef/

unit-test:
	$(CARGO) test --release --locked -- --nocapture

signoff: build/.views
	signoff run signoff/dpccii.toml

# Both run even when the first fails, so that one CI run shows both.
# Each step's wall time goes to build/stage_times for the CI table.
test: build/.views
	status=0; : > build/stage_times; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory unit-test || status=1; \
	echo "unit tests|$$(( $$(date +%s) - start ))" >> build/stage_times; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff run|$$(( $$(date +%s) - start ))" >> build/stage_times; \
	exit $$status

clean:
	rm -rf build target
