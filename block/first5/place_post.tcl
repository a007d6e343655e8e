# SWALT first5, POST_DETAIL_PLACE and PRE_FINAL_REPORT: the cells placed since (the design's, then the
# fillers) take their supplies.
source $::env(SWALT_FIRST5_DIR)/supplies.tcl
swalt_connect_supplies
