# CALM library

PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
CELLS := inv_1 mux2_1 einvp_1 conb_1 tapvpwrvgnd_1
VIEWS := lef verilog cdl lib
CORNER ?= tt_025C_1v80

.PHONY: install library cells check access char views test unit doc pulldown-study leakage-study block block-netlist clean

install: $(BIN)/calm

$(BIN)/calm: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

library: install cells check char block

check: cells
	for cell in $(CELLS); do $(BIN)/calm check $$cell || exit 1; done

cells: install
	$(BIN)/calm build $(CELLS)

access: cells
	$(BIN)/calm access all

char: cells
	$(BIN)/calm char --corner $(CORNER) all

views: char
	for view in $(VIEWS); do mkdir -p $$view && cp build/views/$$view/* $$view/; done

unit: install
	$(BIN)/python -m pytest -q

test:
	bash scripts/test.sh

doc: install
	$(BIN)/python -m calm.template_doc

pulldown-study: install
	$(BIN)/python -m calm.study.pulldown --jobs $$(nproc)

leakage-study: install
	$(BIN)/python -m calm.study.leakage --jobs $$(nproc)

block: cells
	$(BIN)/calm block alu8_sel

block-netlist: install
	$(BIN)/python -m calm.block.netlist flow/alu8_sel.v

clean:
	rm -rf build
