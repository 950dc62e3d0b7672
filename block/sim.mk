# ======================================================================
# sim.mk  simulation of the cdc_gray_ptr block
# ======================================================================
# Included by the main Makefile, so paths are from the repository root.

BLOCK_SIM_DIR := build/block/sim
BLOCK_RTL     := block/cdc_gray_ptr.v
BLOCK_BENCH   := block/bench/tb_cdc_gray_ptr.v
BLOCK_MODELS  := verilog/sosy_dfxmh_1.v verilog/sosy_sync2_1.v
BLOCK_SEED    ?= 1
NETLIST       ?= build/block/results/sky130hd/cdc_gray_ptr/base/6_final.v

# The kit's cell file does not include its primitives and leaves the flop
# delay to UNIT_DELAY. FUNCTIONAL drops the timing checks.
KIT_VERILOG    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS     = $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_DEFINES   := -DFUNCTIONAL -DUNIT_DELAY=\#1

# Neither run passes -gspecify, so that the setup violations of the first
# synchroniser stages, which the crossing makes by design, do not turn
# them to X.

.PHONY: block-sim block-sim-routed

# ----------------------------------------------------------------------
# RTL
# ----------------------------------------------------------------------
$(BLOCK_SIM_DIR)/rtl.vvp: $(BLOCK_BENCH) $(BLOCK_RTL) $(BLOCK_MODELS)
	mkdir -p $(@D)
	iverilog -g2005 -Wall -o $@ $^

block-sim: $(BLOCK_SIM_DIR)/rtl.vvp
	vvp -n $< +seed=$(BLOCK_SEED) > $(BLOCK_SIM_DIR)/rtl.log; \
	status=$$?; cat $(BLOCK_SIM_DIR)/rtl.log; exit $$status

# ----------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------
# Compiled on every run, because NETLIST can point at another file. The
# netlist carries no timescale and takes the testbench's.
block-sim-routed: $(NETLIST)
	mkdir -p $(BLOCK_SIM_DIR)
	iverilog -g2005 $(KIT_DEFINES) -o $(BLOCK_SIM_DIR)/routed.vvp \
	  $(BLOCK_BENCH) $(NETLIST) $(BLOCK_MODELS) $(KIT_MODELS)
	vvp -n $(BLOCK_SIM_DIR)/routed.vvp +seed=$(BLOCK_SEED) > $(BLOCK_SIM_DIR)/routed.log; \
	status=$$?; cat $(BLOCK_SIM_DIR)/routed.log; exit $$status
