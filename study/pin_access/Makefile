# Pin-access probe

ROOT := $(abspath $(CURDIR)/../..)
NAME ?= probe
RUN = $(ROOT)/build/pin_access/$(NAME)
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CELLS = tessera_buf_1 tessera_mux2_1
CELL_LEF ?= lef/tessera_cml.lef
GDS_DIR ?= build/gds

# Take relative paths from the project root, because make runs in this folder
from_root = $(if $(filter /%,$(1)),$(1),$(ROOT)/$(1))

# Run ORFS on two cores with the probe's own configuration
ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/config.mk WORK_HOME=$(RUN) \
	FLOW_VARIANT=base NUM_CORES=2

.PHONY: all inputs flow report

ifneq ($(words $(NAME)),1)
$(error NAME must be one word)
endif
ifneq ($(findstring /,$(NAME))$(findstring ..,$(NAME)),)
$(error NAME must be a plain folder name)
endif

all:
	@rm -rf $(RUN)
	@mkdir -p $(RUN)
	@date +%s > $(RUN)/start_seconds
	@cp /proc/loadavg $(RUN)/load_start
	@$(MAKE) --no-print-directory inputs flow
	@echo $$(( $$(date +%s) - $$(cat $(RUN)/start_seconds) )) > $(RUN)/run_seconds
	@cp /proc/loadavg $(RUN)/load_end
	@$(MAKE) --no-print-directory report

# Copy the views, so that a rebuild during the run does not change them
inputs:
	@mkdir -p $(RUN)/inputs
	cp $(call from_root,$(CELL_LEF)) $(RUN)/inputs/tessera_cml.lef
	cp $(ROOT)/lef/tessera_site.lef $(RUN)/inputs/
	cp $(foreach cell,$(CELLS),$(call from_root,$(GDS_DIR))/$(cell).gds) $(RUN)/inputs/
	echo $(call from_root,$(CELL_LEF)) $(call from_root,$(GDS_DIR)) > $(RUN)/inputs/sources
	cd $(RUN)/inputs && sha256sum *.lef *.gds > manifest.sha256
	git -C $(ROOT) rev-parse HEAD > $(RUN)/inputs/commit
	git -C $(ROOT) status --porcelain -- lef tessera tech > $(RUN)/inputs/changes
	PYTHONPATH=$(ROOT) $(PYTHON) $(CURDIR)/probe_liberty.py --lef $(RUN)/inputs/tessera_cml.lef \
		--out $(RUN)/inputs/tessera_probe.lib $(CELLS)

# Run the flow and the DRC deck in one invocation. ORFS copies the netlist with cp -p, which keeps its older time
# stamp, so a second invocation would start the whole flow again.
flow:
	$(ORFS) finish drc

report:
	@$(PYTHON) $(CURDIR)/report.py $(RUN) > $(RUN)/report.txt && cat $(RUN)/report.txt
