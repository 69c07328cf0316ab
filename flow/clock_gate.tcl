# The free 32 MHz clk toggles all the time, so its net is kept short. The tree builder moves the
# clock gate's AND to the middle of its sinks, so once the tree is built both of clk's loads are moved
# next to the clk pin, where the detailed placer legalises them, and the gated clock, idle between
# conversions, crosses the block instead.
set block [ord::get_db_block]
set pin [[$block findBTerm clk] getBBox]
set core [$block getCoreArea]
set x [expr {([$pin xMin] + [$pin xMax]) / 2}]
set y [expr {([$pin yMin] + [$pin yMax]) / 2}]
foreach iterm [[$block findNet clk] getITerms] {
  set inst [$iterm getInst]
  set box [$inst getBBox]
  set width [expr {[$box xMax] - [$box xMin]}]
  set height [expr {[$box yMax] - [$box yMin]}]
  set left [expr {min(max($x - $width / 2, [$core xMin]), [$core xMax] - $width)}]
  set bottom [expr {min(max($y - $height / 2, [$core yMin]), [$core yMax] - $height)}]
  $inst setLocation $left $bottom
  puts "clock gate cell [$inst getName] at $left $bottom"
}
