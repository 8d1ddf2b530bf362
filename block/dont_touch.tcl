# rk_aon: keep what the design chose by hand.
#  * every net on an INOUT signal pin (precharged lines, footer nodes, the bus
#    keepers' inputs) is dont_touch: the resizer must not buffer a precharged line;
#  * the output nets of the buffers and inverters the design places itself
#    (instances named rkx_*: the REQ drivers and the output drivers) are
#    dont_touch, so remove_buffers keeps those drivers.  Instances are not marked:
#    the resizer then fails on any net that drives a dont_touch pin (RSZ-3006).
set rk_block [ord::get_db_block]
set rk_insts 0
set rk_nets 0
foreach inst [$rk_block getInsts] {
  set master [[$inst getMaster] getName]
  set driver [expr { [string first "rkx_" [$inst getName]] >= 0 && [regexp {^rk_(buf|inv)_\d+$} $master] }]
  incr rk_insts $driver
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if { $net eq "NULL" || [$it getSigType] ne "SIGNAL" } { continue }
    if { [$it getIoType] eq "INOUT" || ($driver && [$it getIoType] eq "OUTPUT") } {
      if { ![$net isDoNotTouch] } {
        $net setDoNotTouch 1
        incr rk_nets
      }
    }
  }
}
puts "rukeep: dont_touch on $rk_nets nets (inout lines and the outputs of $rk_insts hand-placed drivers)"
