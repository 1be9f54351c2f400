# tessera-cml build and test

BASE_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
STAGE = bash scripts/stage.sh
export PYTHONPATH := $(CURDIR)

# Drawn cells come from the cell table, read once the environment exists
DRAWN_GDS = $(shell $(PYTHON) -m tessera.cells drawn --format build/gds/{cell}.gds)

.PHONY: all setup gds cdl lef verilog views refresh test unit floating signoff pending clean

all: setup views

setup: build/.setup

build/.setup: scripts/setup.sh
	@mkdir -p build
	@$(STAGE) setup env BASE_PYTHON=$(BASE_PYTHON) VENV=$(VENV) bash scripts/setup.sh
	@touch $@

views: gds cdl lef verilog

gds: setup
	@$(STAGE) layout $(PYTHON) -m tessera.layout --out build/gds

cdl: setup
	@$(STAGE) schematic $(PYTHON) -m tessera.schematic --out build/cdl

lef: gds
	@$(STAGE) lef $(PYTHON) -m tessera.lef -o build/lef/tessera_cml.lef $(DRAWN_GDS)

verilog: setup
	@$(STAGE) verilog $(PYTHON) -m tessera.verilog -o build/verilog/tessera_cml.v

# Copy generated views over their committed copies
refresh: lef cdl verilog
	cp build/lef/tessera_cml.lef lef/tessera_cml.lef
	cp build/verilog/tessera_cml.v verilog/tessera_cml.v
	cp build/cdl/*.cdl cdl/

test: all unit floating pending signoff

unit: setup
	@$(STAGE) unit-tests $(PYTHON) -m pytest -v tests

floating: gds
	@$(STAGE) floating-metal $(PYTHON) -m tessera.floating $(DRAWN_GDS)

# The verdict of sign-off stays the last line; CI prints the stage time from build/stage-signoff.txt
signoff: views
	@STAGE_REPORT=build/stage-signoff.txt $(STAGE) signoff signoff run signoff/tessera.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
