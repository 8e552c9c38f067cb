# ------------------------------------------------------------------
# stops_early.tcl  Floorplan that ends Magic before its cell is written
# ------------------------------------------------------------------

tiler::begin stops_early
exit 0
