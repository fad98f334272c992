# Trim register on sky130hd

LUMEN_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LUMEN_LIBERTY := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_reg
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(LUMEN_FLOW)/../rtl/trim_reg.sv)
export SDC_FILE = $(LUMEN_FLOW)/trim_reg.sdc

# Floorplan, large enough for one met4 and one met5 strap of the platform's grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Timing corners for the receiver's 1.62 to 1.98 V and 0 to 70 C. The slow
# library is the colder of the kit's two at 1.60 V, which is the slower one
# at that supply. The kit has no fast library above 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LUMEN_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LUMEN_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Repeatable runs on at most two cores
export OR_SEED = 1
export NUM_CORES = 2
