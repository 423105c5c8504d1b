# blockade-ref. Two commands on a fresh machine: `make tile` and `make test`.
PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
PARAMS ?= params/default.toml
OUT    ?= build/tile

.PHONY: tile build test clean

$(BIN)/blockade: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

# Build the default tile's SPICE, GDS and LEF and sign it off: build/tile/{report.json,datasheet.md}.
tile: $(BIN)/blockade
	$(BIN)/blockade signoff $(PARAMS) -o $(OUT)

# Views only, no sign-off.
build: $(BIN)/blockade
	$(BIN)/blockade build $(PARAMS) -o build/views

test: $(BIN)/blockade
	$(BIN)/pytest -q -ra

clean:
	rm -rf build
