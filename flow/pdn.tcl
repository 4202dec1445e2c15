# Power grid of lc_seq (PDN_TCL in flow/config.mk). The block sits in the pixel, so it has no
# ring: Metal1 rails along the rows, and vertical TopMetal1 straps as the block's supply pins,
# for the pixel's grid to land on.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# 1.8 um straps (above the 1.64 um minimum), a VDD and VSS pair every 20 um.
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.8} -spacing {8.2} -pitch {20.0} \
  -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
