export DESIGN_NAME = cusp_block
export PLATFORM    = ihp-sg13g2

# The project root is found from this file, so a fresh clone works anywhere.
# DESIGN_CONFIG must be an absolute path because the flow runs from its own tree.
export CUSP_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(CUSP_ROOT)/block/pipeline.v
export SDC_FILE      = $(CUSP_ROOT)/block/constraint.sdc

# pulsed flip-flops
export ADDITIONAL_LEFS = $(CUSP_ROOT)/lef/cusp_tgpff_1.lef \
                         $(CUSP_ROOT)/lef/cusp_rppff_1.lef
export ADDITIONAL_GDS  = $(CUSP_ROOT)/build/gds/cusp_tgpff_1.gds \
                         $(CUSP_ROOT)/build/gds/cusp_rppff_1.gds

# The platform builds LIB_FILES from ADDITIONAL_TYP_LIBS only, while synthesis
# looks at ADDITIONAL_LIBS to black-box the cells, so both are set.
export ADDITIONAL_LIBS     = $(CUSP_ROOT)/lib/cusp_tt.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# Both cells share the footprint cuspff, so the resizer could swap one for the
# other, and dfflibmap could map inferred flip-flops onto them. Marking them
# dont_use keeps exactly the instances written in the RTL.
export DONT_USE_CELLS += cusp_tgpff_1 cusp_rppff_1

export DONT_BUFFER_PORTS = 1
export USE_FILL          = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

export OR_SEED = 1
