# rukeep cells are tapless.  OpenROAD's tapcell with -distance d puts a tap every
# 2 d along a row and staggers neighbouring rows by d; rows that share a VDD rail
# share their NWell and rows that share a VSS rail share their substrate, so every
# diffusion sees a tap of its own row or of the neighbour it shares a well with
# within about d / 2.  The taps stop short of the row ends, so an rk_tap is also
# placed at both ends of every row (-endcap_master).  d = @TAP_PITCH@ um
# (rukeep.row.TAP_PITCH); LU.a / LU.b in the merged-GDS DRC ask 20 um to a tie.
#
# A cell wider than the free gap between two taps of a row (the two-bit adders,
# which carry taps of their own) could not be placed at all: such cells are placed
# here first, fixed, one to every other row from the bottom, next to the row's
# end cap, and the taps that tapcell then puts under them are taken out again.
set rk_block [ord::get_db_block]
set rk_dbu [$rk_block getDbUnitsPerMicron]
set rk_tap [[ord::get_db] findMaster rk_tap]
set rk_gap [expr { round(2 * @TAP_PITCH@ * $rk_dbu) - 2 * [$rk_tap getWidth] }]
set rk_wide {}
foreach inst [$rk_block getInsts] {
  if { [[$inst getMaster] getWidth] > $rk_gap } { lappend rk_wide $inst }
}
cut_rows
set rk_rows [lsort -command { apply { {a b} {
  expr { [lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1] } } } } [$rk_block getRows]]
set rk_i 0
foreach inst [lsort -command { apply { {a b} { string compare [$a getName] [$b getName] } } } $rk_wide] {
  set row [lindex $rk_rows [expr { 2 + 2 * $rk_i }]]
  if { $row eq "" } { utl::error FLW 901 "rukeep: no row left for the wide cell [$inst getName]" }
  lassign [$row getOrigin] x y
  set x [expr { $x + [$rk_tap getWidth] }]
  if { $x + [[$inst getMaster] getWidth] + [$rk_tap getWidth] > [[$row getBBox] xMax] } {
    utl::error FLW 902 "rukeep: [$inst getName] is wider than a row"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM   ;# DEF FIXED
  puts "rukeep: [$inst getName] ([[$inst getMaster] getName]) fixed at [expr { double($x) / $rk_dbu }] [expr { double($y) / $rk_dbu }]"
  incr rk_i
}
tapcell -distance @TAP_PITCH@ -tapcell_master rk_tap -endcap_master rk_tap
set rk_removed 0
foreach inst [$rk_block getInsts] {
  if { [$inst getMaster] ne $rk_tap } { continue }
  set tb [$inst getBBox]
  foreach w $rk_wide {
    set wb [$w getBBox]
    if { [$tb xMin] < [$wb xMax] && [$tb xMax] > [$wb xMin] && [$tb yMin] < [$wb yMax] && [$tb yMax] > [$wb yMin] } {
      odb::dbInst_destroy $inst
      incr rk_removed
      break
    }
  }
}
puts "rukeep: [llength $rk_wide] wide cells fixed, $rk_removed taps under them removed"
