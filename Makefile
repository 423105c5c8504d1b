# blockade-ref. Two commands on a fresh machine: `make tile` and `make test`.
PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
PARAMS ?= params/default.toml
OUT    ?= build/tile

.PHONY: tile tile-full build test clean

$(BIN)/blockade: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# Build the default tile's SPICE, GDS and LEF and sign it off: build/tile/{report.json,datasheet.md}.
# The short bench form with C-only extraction; `make tile-full` runs every corner with R+C extraction
# (slow: a clamp's R network, about 120,000 resistors, is reduced exactly for DC to about 20,000, and
# its decks still run 3-6x longer than on the C-only view).
tile: $(BIN)/blockade
	$(BIN)/blockade signoff $(PARAMS) -o $(OUT) --quick

tile-full: $(BIN)/blockade
	$(BIN)/blockade signoff $(PARAMS) -o $(OUT)

# Views only, no sign-off.
build: $(BIN)/blockade
	$(BIN)/blockade build $(PARAMS) -o build/views

test: $(BIN)/blockade
	$(BIN)/pytest -q -ra

clean:
	rm -rf build
