* SWALT block ${top}: its two supplies in ngspice (block/scripts/supply.py writes this deck from
* block/scripts/supply_bench.sp). The block is Magic's flat extraction of the routed GDS with its
* parasitic capacitance; VGND = 0, VDD_DUT = ${vdd} V (corner ${corner}), ${held} held at 0.
* Bench 1, separation: operating points with every DUT input low, then high; VPWR at ${vdd} V, then
*   ${vpwr} V. The change of the VDD_DUT source's current between the two VPWR levels is the current
*   the layout lets pass between the supplies.
* Bench 2, switching: VPWR at ${vpwr} V, every DUT input ramps 0 -> ${vdd} V -> 0 (hold ${hold} s,
*   ramp ${ramp} s, hold, ramp, hold); each output's level at the end of each hold, and where it
*   crosses ${half} V (VDD_DUT / 2) with the input's level there.
.lib "${kit_lib}" ${section}
.include "${netlist}"
.temp ${temp}
.option ${op_options}
X1 ${ports} ${top}
Vvgnd VGND 0 0
Vvdd_dut VDD_DUT 0 ${vdd}
Vvpwr VPWR 0 ${vdd}
${held_sources}
${input_sources}
.control
${separation}
echo "SWALT_SEPARATION_DONE"
alter vvpwr dc=${vpwr}
${inputs_low}
option ${tran_options}
tran ${tstep} ${tstop} 0 ${tstep}
${switching}
echo "SWALT_SWITCHING_DONE"
.endc
.end
