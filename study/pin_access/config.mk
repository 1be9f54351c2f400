# Pin-access probe block

export DESIGN_NAME = pin_access_probe
export DESIGN_NICKNAME = pin_access
export PLATFORM = ihp-sg13g2

PROBE_DIR := $(dir $(DESIGN_CONFIG))
PROBE_INPUTS = $(WORK_HOME)/inputs

# Netlist and constraints
export SYNTH_NETLIST_FILES = $(PROBE_DIR)probe.v
export SDC_FILE = $(PROBE_DIR)probe.sdc

# Tessera views, copied into the run folder by the probe's Makefile
export ADDITIONAL_LEFS = $(PROBE_INPUTS)/tessera_site.lef $(PROBE_INPUTS)/tessera_cml.lef
export ADDITIONAL_TYP_LIBS = $(PROBE_INPUTS)/tessera_probe.lib
export ADDITIONAL_GDS = $(PROBE_INPUTS)/tessera_buf_1.gds $(PROBE_INPUTS)/tessera_mux2_1.gds
export ADDITIONAL_SITES = tessera_site

# Floorplan of 20 kit rows, 10 double rows of tessera_site
export DIE_AREA = 0 0 190.56 120.96
export CORE_AREA = 20.16 22.68 170.4 98.28
export PLACE_DENSITY = 0.5

# Cut the rows and freeze the netlist once the grid is in
export POST_PDN_TCL = $(PROBE_DIR)post_pdn.tcl

# Keep both legs of every pair as they are
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export DONT_BUFFER_PORTS = 1

# Fixed seed of the detailed router
export OR_SEED = 1
