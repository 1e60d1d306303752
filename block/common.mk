# Settings shared by the block and its reference.
export PLATFORM = ihp-sg13g2

# The project root is found from the config, so a fresh clone works anywhere.
# DESIGN_CONFIG must be an absolute path because the flow runs from its own tree.
export CUSP_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(CUSP_ROOT)/block/pipeline.v
export SDC_FILE      = $(CUSP_ROOT)/block/constraint.sdc

export DONT_BUFFER_PORTS = 1
export USE_FILL          = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

export OR_SEED = 1
