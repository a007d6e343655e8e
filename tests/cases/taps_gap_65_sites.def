# SWALT tap-check case: tap distance 65 sites = 29.90 um, the widest on the site grid within the bound: passes
# Two swalt_tap (0.46 um wide) in one 4.08 um row, an inverter between them; checked by
# block/scripts/flow_figures.py --taps against P_max = 2 * (latchup.max - edge.inset.diff) + 0.46 = 30.19 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 39100 8160 ) ;
COMPONENTS 3 ;
    - TAP_L swalt_tap + FIXED ( 4600 4080 ) N ;
    - u0 swalt_inv_1 + PLACED ( 19320 4080 ) N ;
    - TAP_R swalt_tap + FIXED ( 34500 4080 ) N ;
END COMPONENTS
END DESIGN
