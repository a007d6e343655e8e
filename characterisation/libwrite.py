"""Writes the Liberty text from the figures char.py measured (no figure is typed here)."""
from common import CORNERS, CELL, CharError


def _fmt(x):
    return f"{x:.6g}"


def _row(v):
    return '"' + ", ".join(_fmt(x) for x in v) + '"'


def _table(name, tmpl, rows, ind):
    lines = [f"{ind}{name} ({tmpl}) {{", f"{ind}  values ( \\"]
    # Liberty continues a line with a backslash; rows are separated by commas
    ends = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f"{ind}    {_row(r)}{e}" for r, e in zip(rows, ends)]
    lines += [f"{ind}  );", f"{ind}}}"]
    return "\n".join(lines)


def liberty(corner, d, widths, netlist, slews, loads, delay_pct, slew_pct, cap_at, hold_ns, settle_frac, limits):
    model, temp, vdd = CORNERS[corner]
    lo, hi = slew_pct
    from rules import Rules
    height = Rules()["cell.height"]
    i1, i2 = _row(slews), _row(loads)
    n = len(slews)
    t, p = d["tables"], d["power"]
    crise, cfall = d["cap"]
    leak = d["leak"]
    max_tran, max_cap, max_fanout = limits
    # the tables must reach the limits they state, or a timer would extrapolate inside them
    if slews[-1] != max_tran or loads[-1] != max_cap:
        raise CharError(f"table ends at {slews[-1]} ns / {loads[-1]} pF, limits {max_tran} ns / {max_cap} pF")
    out = f"""/* SWALT standard cells, corner {corner}: SKY130 {model} models, {temp:g} C, {vdd:g} V.
 * Made by characterisation/char.py from ngspice runs on {netlist}. Do not edit: regenerate.
 * Delays {delay_pct:g}-{delay_pct:g} %; transitions are the {lo:g}-{hi:g} % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew {cap_at[0]:g} ns and load {cap_at[1]:g} pF. Area = width (FIXED_BBOX) x {height:g} um.
 * Internal power (rise_power / fall_power: energy per output transition of Y, in pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input
 *   source) over the edge window. Output fall: from the start of the input rise to the start of the
 *   input fall; output rise: from there to the end. Each window is the input ramp plus {hold_ns:g} ns,
 *   and Y is within {settle_frac * 100:g} % of VDD of its rail at its end.
 *   value = E_supply - leakage power of the state after the edge x window length - C x VDD^2 / 2,
 *   C = the load index (total_output_net_capacitance). C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads, and
 *   rise + fall = supply energy of a cycle - leakage - C x VDD^2.
 */
library (swalt_{corner}) {{
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
    tree_type : balanced_tree;
  }}
  default_operating_conditions : {corner};
  voltage_map (VPWR, {vdd:g});
  voltage_map (VGND, 0);
  voltage_map (VPB, {vdd:g});
  voltage_map (VNB, 0);
  input_threshold_pct_rise : {delay_pct:g};
  input_threshold_pct_fall : {delay_pct:g};
  output_threshold_pct_rise : {delay_pct:g};
  output_threshold_pct_fall : {delay_pct:g};
  slew_lower_threshold_pct_rise : {lo:g};
  slew_upper_threshold_pct_rise : {hi:g};
  slew_lower_threshold_pct_fall : {lo:g};
  slew_upper_threshold_pct_fall : {hi:g};
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : {max_tran:g};
  default_max_capacitance : {max_cap:g};
  default_max_fanout : {max_fanout:g};
  lu_table_template (del_{n}x{n}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({i1});
    index_2 ({i2});
  }}
  power_lut_template (pwr_{n}x{n}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({i1});
    index_2 ({i2});
  }}
  cell ({CELL}) {{
    area : {_fmt(widths[CELL] * height)};
    cell_footprint : "swalt_inv";
    cell_leakage_power : {_fmt((leak['A'] + leak['!A']) / 2)};
    leakage_power () {{
      when : "!A";
      value : {_fmt(leak['!A'])};
      related_pg_pin : VPWR;
    }}
    leakage_power () {{
      when : "A";
      value : {_fmt(leak['A'])};
      related_pg_pin : VPWR;
    }}
    pg_pin (VGND) {{
      pg_type : primary_ground;
      voltage_name : VGND;
    }}
    pg_pin (VNB) {{
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }}
    pg_pin (VPB) {{
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }}
    pg_pin (VPWR) {{
      pg_type : primary_power;
      voltage_name : VPWR;
    }}
    pin (A) {{
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : {_fmt((crise + cfall) / 2)};
      rise_capacitance : {_fmt(crise)};
      fall_capacitance : {_fmt(cfall)};
      max_transition : {max_tran:g};
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : {max_cap:g};
      max_transition : {max_tran:g};
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
{_table("cell_rise", f"del_{n}x{n}", t["cell_rise"], "        ")}
{_table("rise_transition", f"del_{n}x{n}", t["rise_transition"], "        ")}
{_table("cell_fall", f"del_{n}x{n}", t["cell_fall"], "        ")}
{_table("fall_transition", f"del_{n}x{n}", t["fall_transition"], "        ")}
      }}
      internal_power () {{
        related_pin : "A";
        related_pg_pin : VPWR;
{_table("rise_power", f"pwr_{n}x{n}", p["rise_power"], "        ")}
{_table("fall_power", f"pwr_{n}x{n}", p["fall_power"], "        ")}
      }}
    }}
  }}
  cell (swalt_tap) {{
    /* well and substrate tie: no logic, no devices */
    area : {_fmt(widths['swalt_tap'] * height)};
    dont_touch : true;
    dont_use : true;
    pg_pin (VGND) {{
      pg_type : primary_ground;
      voltage_name : VGND;
    }}
    pg_pin (VPWR) {{
      pg_type : primary_power;
      voltage_name : VPWR;
    }}
  }}
}}
"""
    return out
