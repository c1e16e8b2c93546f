# OpenROAD-flow-scripts design of seal_block on ihp-sg13g2
BLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = seal_block
export DESIGN_NICKNAME = seal_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_ROOT)/block/seal_block.v
export SDC_FILE = $(BLOCK_ROOT)/block/seal_block.sdc

# our cells, as built now
GRLIB_CELLS = grtap_dh grrng_ro_x1 grpuf_sram_x1 grrng_mlatch_x1
export ADDITIONAL_LEFS = $(BLOCK_ROOT)/lef/grlib_site.lef $(GRLIB_CELLS:%=$(BLOCK_ROOT)/build/lef/%.lef)
export ADDITIONAL_GDS = $(GRLIB_CELLS:%=$(BLOCK_ROOT)/build/gds/%.gds)
# The platform builds its corner lists from the ADDITIONAL_*_LIBS lists, not from ADDITIONAL_LIBS.
export ADDITIONAL_LIBS = $(BLOCK_ROOT)/liberty/grlib_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(BLOCK_ROOT)/liberty/grlib_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(BLOCK_ROOT)/liberty/grlib_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(BLOCK_ROOT)/liberty/grlib_fast_1p32V_m40C.lib
export ADDITIONAL_SITES = GrDoubleSite
export DONT_USE_CELLS += $(GRLIB_CELLS)

# Decap cells break M1.b beside other cells, so only fillers fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The core is 124 um wide so that the PUF array fits to the right of the VDD stripe of TopMetal1
# at x = 71.56 um (see place_puf_array.tcl), and the next VDD stripe at 147.16 um stays outside
# it. The latch's loop and sampler take about 3300 um2 of kit cells, so the core grew by 50 um
# in height only, which keeps the kit cells near 52 % of the free rows against PLACE_DENSITY.
export DIE_AREA = 0 0 164 190
export CORE_AREA = 20 20 144 170
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# Buffers at every branch of the clock tree keep each clock net within the kit's max_fanout of 8,
# which the default arguments broke at the root once the capture flops came in. Dummy loads
# drive no net, so the timing step would count them as unannotated drivers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -distance_between_buffers 20

# PUF array and entropy latch at fixed places before global placement, and taps at the ends of
# the ring's row segment
export PRE_FLOORPLAN_TCL = $(BLOCK_ROOT)/block/keep_taps.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_ROOT)/block/place_puf_array.tcl
export PRE_DETAIL_PLACE_TCL = $(BLOCK_ROOT)/block/reserve_tap_sites.tcl
export POST_DETAIL_PLACE_TCL = $(BLOCK_ROOT)/block/place_taps.tcl
