# latisk: leaves, primitives and tests

LEAVES = npn13G2_nx1
include leaf/leaf.mk

CARGO ?= cargo
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
LATISK = target/release/latisk
MATRIX = tests/cases/primitives.toml
RUST_SOURCES = Cargo.toml Cargo.lock $(shell find src -name '*.rs')
HBT_PAIRS = hbt_pair_4x4 hbt_pair_q1 hbt_pair_1x8

.PHONY: all cells test clean

all: cells

$(LATISK): $(RUST_SOURCES)
	$(CARGO) build --release --locked

# Build every matrix cell into build/gds and build/spice
cells: build/cells.stamp

build/cells.stamp: $(LATISK) $(LEAF_FILES) $(MATRIX)
	$(LATISK) build $(MATRIX) --leaves $(LEAF_DIR) --out build
	touch $@

test: all
	$(CARGO) test --release --locked
	$(PYTHON) tests/leaf/test_pcell.py
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) tests/rules/test_strap_resistance.py
	$(PYTHON_EXE) rules/strap_resistance.py $(foreach cell,$(HBT_PAIRS),build/gds/$(cell).gds)
	$(PYTHON_EXE) tests/test_sizes.py
	$(PYTHON_EXE) tests/sizes.py build/gds build/spice

clean:
	rm -rf build target
