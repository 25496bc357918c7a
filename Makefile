PYTHON3 ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build
CONFIG := signoff/npcpl.toml

.PHONY: all cells views test signoff check clean

all: cells

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# every cell and the abutment array, with GDS, CDL, LEF and Verilog
cells: $(VENV)/installed
	$(PYTHON) -m flupa.cli library --out $(BUILD)

# copy the rebuilt LEF and Verilog over the committed views
views: cells
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run $(CONFIG)

check: cells
	$(VENV)/bin/flupa check $(BUILD)

clean:
	rm -rf $(BUILD)
