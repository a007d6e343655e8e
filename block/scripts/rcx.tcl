# OpenRCX on the routed block at one RC corner: read the final .odb, extract with the kit's OpenRCX
# rules for that corner, write the SPEF. OpenRCX logs the rules file it reads (RCX-0435); sta_check.py
# takes the file name from that line, so the record is what was read, not what was asked for.
# env: SWALT_ODB, SWALT_RCX_RULES, SWALT_SPEF
read_db $::env(SWALT_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SWALT_RCX_RULES)
write_spef $::env(SWALT_SPEF)
puts "SWALT_SPEF_WRITTEN=$::env(SWALT_SPEF)"
