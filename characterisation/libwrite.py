"""Writes the Liberty text from the figures char.py measured (no figure is typed here)."""
from common import CORNERS, CELL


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


def liberty(corner, d, widths, netlist, slews, loads, delay_pct, slew_pct, cap_at):
    model, temp, vdd = CORNERS[corner]
    lo, hi = slew_pct
    from rules import Rules
    height = Rules()["cell.height"]
    i1, i2 = _row(slews), _row(loads)
    n = len(slews)
    t, p = d["tables"], d["power"]
    crise, cfall = d["cap"]
    leak = d["leak"]
    out = f"""/* SWALT standard cells, corner {corner}: SKY130 {model} models, {temp:g} C, {vdd:g} V.
 * Made by characterisation/char.py from ngspice runs on {netlist}. Do not edit: regenerate.
 * Delays {delay_pct:g}-{delay_pct:g} %; transitions are the {lo:g}-{hi:g} % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew {cap_at[0]:g} ns and load {cap_at[1]:g} pF. Internal energy: supply energy of the edge minus
 * leakage, minus C*V^2 on a rising output. Area = width (FIXED_BBOX) x {height:g} um.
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
  default_max_transition : {slews[-1]:g};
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
      max_transition : {slews[-1]:g};
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : {loads[-1]:g};
      max_transition : {slews[-1]:g};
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
