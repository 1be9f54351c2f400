# tessera-cml build and test

PYTHON ?= python3
STAGE = bash scripts/stage.sh
CELLS_GDS = build/gds/tessera_buf_1.gds build/gds/tessera_mux2_1.gds
export PYTHONPATH := $(CURDIR)

.PHONY: all setup gds lef views refresh test unit signoff pending clean

all: setup views

setup: build/.setup

build/.setup: scripts/setup.sh
	@mkdir -p build
	@$(STAGE) setup env PYTHON=$(PYTHON) bash scripts/setup.sh
	@touch $@

views: gds lef

gds: setup
	@$(STAGE) layout $(PYTHON) -m tessera.layout --out build/gds

lef: gds
	@$(STAGE) lef $(PYTHON) -m tessera.lef -o build/lef/tessera_cml.lef $(CELLS_GDS)

# Copy generated views over their committed copies
refresh: lef
	cp build/lef/tessera_cml.lef lef/tessera_cml.lef

test: all unit signoff pending

unit: setup
	@$(STAGE) unit-tests $(PYTHON) -m pytest -q tests

signoff: views
	@$(STAGE) signoff signoff run signoff/tessera.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
