# ------------------------------------------------------------------
# unknown_leaf.tcl  Broken floorplan that calls a leaf the kit lacks
# ------------------------------------------------------------------

tiler::begin unknown_leaf
set unit [leaf::no_such_unit unknown_leaf_unit 1.0 4.0]
tiler::array {A A} [dict create A [list $unit {}]]
