# rukeep power grid: Metal1 followpins as wide as the cell rails (rukeep.row.RAIL_W,
# substituted by rukeep.platform), TopMetal1/TopMetal2 ring and stripes as in the
# ihp-sg13g2 platform.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {@RAIL_W@} -pitch {@ROW_PITCH@} -offset {0} -followpins \
  -extend_to_core_ring
# TopMetal1 stripes start beyond the wide cells fixed at the row ends (rukeep.platform.tm1_offset):
# their via stacks down to the Metal1 rails must not land on a cell's own Metal2..Metal5
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {@TM1_OFFSET@} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
