# ----------------------------------------------------------------------------
# pdn.tcl   mult8 supply ring fed to the rails at the row ends
# ----------------------------------------------------------------------------

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# grid
# The rails are fed only where they meet the ring, outside the rows. A via
# stack on a rail inside a row would short arc_cmp42_1, whose Metal2 and
# Metal3 run over its rails, so there are no stripes over the core. The ring
# is the block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {2.2} -spacings {2.0} \
    -core_offsets {0.8}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
    -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
