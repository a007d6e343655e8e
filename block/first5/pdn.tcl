# SWALT first5 PDN: two voltage domains, the logic rows on VPWR / VGND and the DUT rows on
# VDD_DUT / VGND. Widths and pitches as the platform's PDN (block/scripts/make_platform.py).
source $::env(SWALT_FIRST5_DIR)/supplies.tcl
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
swalt_connect_supplies
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
set_voltage_domain -name {DUT} -region {DUT} -power {VDD_DUT} -ground {VGND}
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {core} -layer {met1} -width $::env(SWALT_RAIL_W) -followpins
add_pdn_stripe -grid {core} -layer {met4} -width 1.6 -pitch $::env(SWALT_PDN_M4_PITCH) -offset $::env(SWALT_PDN_M4_OFFSET)
add_pdn_connect -grid {core} -layers {met1 met4}
# The DUT grid's VGND straps at the core grid's VGND offset, so that each meets a core VGND strap end to
# end across the empty row (pdn_post.tcl joins them); its VDD_DUT straps a quarter pitch further, where
# the core grid has no strap, so VDD_DUT never ends facing VPWR.
define_pdn_grid -name {dut} -voltage_domains {DUT} -pins {met4}
add_pdn_stripe -grid {dut} -layer {met1} -width $::env(SWALT_RAIL_W) -followpins
add_pdn_stripe -grid {dut} -layer {met4} -width 1.6 -pitch $::env(SWALT_PDN_M4_PITCH) \
  -offset $::env(SWALT_PDN_M4_OFFSET) -nets {VGND}
add_pdn_stripe -grid {dut} -layer {met4} -width 1.6 -pitch $::env(SWALT_PDN_M4_PITCH) \
  -offset [expr {$::env(SWALT_PDN_M4_OFFSET) + $::env(SWALT_PDN_M4_PITCH) / 4.0}] -nets {VDD_DUT}
add_pdn_connect -grid {dut} -layers {met1 met4}
