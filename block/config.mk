# ======================================================================
# config.mk  ORFS configuration of the cdc_gray_ptr block
# ======================================================================
# Read by $(FLOW_HOME)/Makefile from the repository root, so every path
# is relative to it.

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME     = cdc_gray_ptr
export DESIGN_NICKNAME = cdc_gray_ptr
export PLATFORM        = sky130hd
export VERILOG_FILES   = block/cdc_gray_ptr.v
export SDC_FILE        = block/cdc_gray_ptr.sdc

# ----------------------------------------------------------------------
# Sorrel cells
# ----------------------------------------------------------------------
# The GDS is the one that Magic writes from each cell's generator. The
# cells are instantiated by name, and DONT_USE keeps synthesis from
# mapping ordinary flip-flops onto them.
SORREL_CELLS          = sosy_dfxmh_1 sosy_sync2_1
export ADDITIONAL_LEFS = $(foreach cell,$(SORREL_CELLS),lef/$(cell).lef)
export ADDITIONAL_LIBS = $(foreach cell,$(SORREL_CELLS),lib/tt/$(cell).lib)
export ADDITIONAL_GDS  = $(foreach cell,$(SORREL_CELLS),build/gds/$(cell).gds)
export DONT_USE_CELLS  = $(SORREL_CELLS)

# ----------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------
# The port and clock buffers that the flow adds raise the utilisation
# by 20 to 30 points over this figure, which counts synthesis alone.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export OR_SEED          = 1
