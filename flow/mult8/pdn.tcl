# ----------------------------------------------------------------------------
# pdn.tcl   mult8 supply grid without a core ring
# ----------------------------------------------------------------------------

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# grid
# No ring, and the top-metal stripes are the block's supply pins. Their
# pitch leaves room for the kit's metal fill between the via stacks.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {50.4} -offset {12.6}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.20} -pitch {50.4} -offset {12.6}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
