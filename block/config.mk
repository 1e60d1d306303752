export DESIGN_NAME = cusp_block

include $(dir $(DESIGN_CONFIG))common.mk

# pulsed flip-flops
export ADDITIONAL_LEFS = $(CUSP_ROOT)/lef/cusp_tgpff_1.lef \
                         $(CUSP_ROOT)/lef/cusp_rppff_1.lef \
                         $(CUSP_ROOT)/lef/cusp_cgpff_1.lef
export ADDITIONAL_GDS  = $(CUSP_ROOT)/build/gds/cusp_tgpff_1.gds \
                         $(CUSP_ROOT)/build/gds/cusp_rppff_1.gds \
                         $(CUSP_ROOT)/build/gds/cusp_cgpff_1.gds

# The platform builds LIB_FILES from ADDITIONAL_TYP_LIBS only, while synthesis
# looks at ADDITIONAL_LIBS to black-box the cells, so both are set.
export ADDITIONAL_LIBS     = $(CUSP_ROOT)/lib/cusp_tt.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# The cells share the footprint cuspff, so the resizer could swap one for
# another, and dfflibmap could map inferred flip-flops onto them. Marking them
# dont_use keeps exactly the instances written in the RTL.
export DONT_USE_CELLS += cusp_tgpff_1 cusp_rppff_1 cusp_cgpff_1
