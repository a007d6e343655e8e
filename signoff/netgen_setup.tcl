# SWALT netgen setup: the kit's sky130A_setup.tcl, then a tighter W/L tolerance on every FET.
#
# The kit allows 1 % on w and l ({w 0.01} {l 0.01}), so a layout 0.005 um (one grid step) off a
# device wider than 0.5 um would still pass. netgen compares a property as |a - b| against the
# tolerance times the value, so one grid step on a width W is a relative change of 0.005/W. With
# 1e-4 that step is caught for any W (or parallel sum of W, which netgen adds before comparing) up to
# 50 um, over ten times the tallest device a 4.08 um cell can hold; equal values (the same decimal
# from Magic and from the CDL) differ by floating-point rounding only, far below 1e-4.
# The kit file comes from $SWALT_NETGEN_KIT_SETUP (lvs.py sets it), so both point at the same kit.

if {![info exists env(SWALT_NETGEN_KIT_SETUP)] || ![file readable $env(SWALT_NETGEN_KIT_SETUP)]} {
    error "SWALT_NETGEN_KIT_SETUP does not name the kit's sky130A_setup.tcl"
}
source $env(SWALT_NETGEN_KIT_SETUP)

set swalt_fet_tolerance 1e-4
foreach circuit {1 2} {
    foreach dev [cells list -all -circuit$circuit] {
        if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} $dev]} {
            property "-circuit$circuit $dev" tolerance [list w $swalt_fet_tolerance] [list l $swalt_fet_tolerance]
            puts stdout "SWALT tolerance w,l $swalt_fet_tolerance on $dev (circuit $circuit)"
        }
    }
}
