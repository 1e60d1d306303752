# Same RTL and floorplan settings as config.mk, with kit flip-flops only.
export DESIGN_NAME = cusp_block_ref

include $(dir $(DESIGN_CONFIG))common.mk
