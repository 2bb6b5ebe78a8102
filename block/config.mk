export DESIGN_NAME = whetsync_block
export PLATFORM    = sky130hd

WHETSYNC := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(WHETSYNC)/block/whetsync_block.v
export SDC_FILE      = $(WHETSYNC)/block/constraint.sdc

# OUR CELLS
# Every row cell of the library, from its committed LEF and the typical Liberty, with the GDS that
# make builds. The site of the double-height rows comes first, because the cells' LEFs name it.
WHETSYNC_CELLS = $(patsubst $(WHETSYNC)/lef/%.lef,%,$(wildcard $(WHETSYNC)/lef/whs_*_[0-9].lef))
export ADDITIONAL_LEFS  = $(WHETSYNC)/lef/whs_site.lef $(WHETSYNC_CELLS:%=$(WHETSYNC)/lef/%.lef)
export ADDITIONAL_LIBS  = $(WHETSYNC)/lib/whetsync__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(WHETSYNC_CELLS:%=$(WHETSYNC)/build/gds/%.gds)
export ADDITIONAL_SITES = whs_dbl

# KEEPING OUR CELLS
# Global placement's remove_buffers takes out every whs_schmittbuf_1, whose Liberty function is a
# plain buffer's, unless the whs_ instances carry dont_touch from before floorplanning. The tree
# builder stops on a dont_touch CLK pin (ODB-0370), so dont_touch is lifted for clock tree synthesis
# alone, and the flow's own repair after the tree runs in cts_close.tcl once dont_touch is back.
export DONT_USE_CELLS += whs_*
export PRE_FLOORPLAN_TCL      = $(WHETSYNC)/block/keep_cells.tcl
export PRE_CTS_TCL            = $(WHETSYNC)/block/cts_open.tcl
export POST_CTS_TCL           = $(WHETSYNC)/block/cts_close.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
