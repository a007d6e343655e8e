* SWALT tap: well tie to VPWR, substrate tie to VGND. No devices.
.SUBCKT swalt_tap VGND VPWR
.ENDS
