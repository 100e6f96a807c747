# ramres_ctrl after clock tree synthesis

# Remove the buffers that the tree builder puts on clk_cmp. Two flip-flops
# need no tree, and its two levels of buffers (0.23 ns at the slow corner)
# delay the register against phi2d at the select gates.
set tree_buffers {}
foreach cell [get_cells -quiet clkbuf_*] {
  lappend tree_buffers $cell
}
puts "post_cts: removing [llength $tree_buffers] clock tree buffers"
if {[llength $tree_buffers]} {
  remove_buffers $tree_buffers
}

# repair against the tree as built, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
