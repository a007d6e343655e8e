/* SWALT standard cells, corner tt_025C_1v80: SKY130 tt models, 25 C, 1.8 V.
 * Made by characterisation/char.py from ngspice runs on swalt_inv_1.pex.spice. Do not edit: regenerate.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew 0.15 ns and load 0.0005 pF. Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition of Y, in pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input
 *   source) over the edge window. Output fall: from the start of the input rise to the start of the
 *   input fall; output rise: from there to the end. Each window is the input ramp plus 12 ns,
 *   and Y is within 0.1 % of VDD of its rail at its end.
 *   value = E_supply - leakage power of the state after the edge x window length - C x VDD^2 / 2,
 *   C = the load index (total_output_net_capacitance). C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads, and
 *   rise + fall = supply energy of a cycle - leakage - C x VDD^2.
 */
library (swalt_tt_025C_1v80) {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : 1.5;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 0.000130072;
    leakage_power () {
      when : "!A";
      value : 3.92438e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000220901;
      related_pg_pin : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00463327;
      rise_capacitance : 0.00463322;
      fall_capacitance : 0.00463332;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          values ( \
            "0.0394322, 0.0533891, 0.095718, 0.241046, 0.841012", \
            "0.0557598, 0.0689484, 0.111379, 0.258438, 0.859833", \
            "0.0981008, 0.115381, 0.157896, 0.3045, 0.90731", \
            "0.1915, 0.226289, 0.306158, 0.473634, 1.07576", \
            "0.373365, 0.434766, 0.582119, 0.891759, 1.56397" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0302536, 0.0470172, 0.103025, 0.30465, 1.14466", \
            "0.0301483, 0.04701, 0.103033, 0.304654, 1.14467", \
            "0.0475727, 0.0587384, 0.105138, 0.304657, 1.14467", \
            "0.0941174, 0.116317, 0.16767, 0.320924, 1.14467", \
            "0.172731, 0.215753, 0.312652, 0.507464, 1.17201" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0178452, 0.0224941, 0.0368141, 0.0869, 0.294651", \
            "0.0307689, 0.0371795, 0.052429, 0.102866, 0.310769", \
            "0.0444591, 0.056598, 0.0843879, 0.143046, 0.351168", \
            "0.0519191, 0.0762918, 0.132386, 0.247656, 0.492954", \
            "0.00907032, 0.0541087, 0.159029, 0.376864, 0.821813" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.00995719, 0.0154534, 0.033719, 0.0992946, 0.372326", \
            "0.0150648, 0.0191224, 0.0344943, 0.0993088, 0.37233", \
            "0.0296221, 0.0366678, 0.0539254, 0.10475, 0.372331", \
            "0.0655501, 0.0794226, 0.110779, 0.17819, 0.389185", \
            "0.135284, 0.161953, 0.221447, 0.341413, 0.601405" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.0128392, 0.0156502, 0.0242076, 0.0536469, 0.175253", \
            "0.0121137, 0.0147681, 0.023365, 0.0531896, 0.175105", \
            "0.011965, 0.0144807, 0.0228355, 0.0525805, 0.174808", \
            "0.0123228, 0.0147227, 0.0228068, 0.0521185, 0.174219", \
            "0.0139683, 0.0162318, 0.0240127, 0.052731, 0.174025" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.00296087, -0.00519996, -0.0131321, -0.0422159, -0.163691", \
            "-0.0036839, -0.00583318, -0.0135019, -0.0423513, -0.163727", \
            "-0.00408981, -0.00633975, -0.0140049, -0.0426206, -0.16381", \
            "-0.00393739, -0.00636407, -0.0143526, -0.0430803, -0.164024", \
            "-0.00235553, -0.00498077, -0.0134233, -0.0428704, -0.164179" \
          );
        }
      }
    }
  }
  cell (swalt_tap) {
    /* well and substrate tie: no logic, no devices */
    area : 1.8768;
    dont_touch : true;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
  }
}
