# Receiver macro and trim register on sky130hd

LUMEN_CHIP := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = rx_chip
export PLATFORM = sky130hd
export VERILOG_FILES = $(LUMEN_CHIP)/rx_chip.sv $(abspath $(LUMEN_CHIP)/../../rtl/trim_reg.sv)
export SDC_FILE = $(LUMEN_CHIP)/rx_chip.sdc

# Macro views, copied into the work area before the run so that a rebuild
# of the layout cannot change them halfway
export ADDITIONAL_LEFS = $(WORK_HOME)/rx.lef
export ADDITIONAL_GDS = $(WORK_HOME)/rx.gds

# Floorplan with rows of at least 18 um on each side of the macro
export DIE_AREA = 0 0 500 280
export CORE_AREA = 5.52 5.44 494.5 274.72

# Macro origin in um, on the metal3 and metal4 tracks and the rows
export RX_ORIGIN ?= 38.64 40.8
export MACRO_PLACEMENT_TCL = $(LUMEN_CHIP)/macro.tcl

# The automatic macro placer still checks the placed macro with this halo
# against the core, so the halo is the power grid's 2 um rather than the
# platform's 40 um
export MACRO_PLACE_HALO = 2 2
export PDN_TCL = $(LUMEN_CHIP)/pdn.tcl

# The analog ports go straight to the macro, so no buffer drives them
export DONT_BUFFER_PORTS = 1

# Macro pins of the final layout, read back by flow/run.sh after the DRC
export LUMEN_REPORTS = $(LUMEN_CHIP)/pins.tcl

# Repeatable runs on at most two cores
export OR_SEED = 1
export NUM_CORES = 2
