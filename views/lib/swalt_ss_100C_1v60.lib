/* SWALT standard cells, corner ss_100C_1v60: SKY130 ss models, 100 C, 1.6 V.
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
library (swalt_ss_100C_1v60) {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 0.00607257;
    leakage_power () {
      when : "!A";
      value : 0.00481528;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00732986;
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
      capacitance : 0.00454164;
      rise_capacitance : 0.0045418;
      fall_capacitance : 0.00454147;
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
            "0.052711, 0.0704048, 0.124601, 0.31302, 1.09342", \
            "0.0676127, 0.0850051, 0.140273, 0.330735, 1.11234", \
            "0.112937, 0.131454, 0.18557, 0.376595, 1.15992", \
            "0.214468, 0.253688, 0.343334, 0.543796, 1.32776", \
            "0.390701, 0.464585, 0.637631, 0.991048, 1.81272" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0413317, 0.063057, 0.135707, 0.397367, 1.48761", \
            "0.041307, 0.0630667, 0.135711, 0.397371, 1.48761", \
            "0.0536157, 0.0696279, 0.135685, 0.397373, 1.48761", \
            "0.111233, 0.135205, 0.191409, 0.403682, 1.48761", \
            "0.214917, 0.262016, 0.366334, 0.580368, 1.49384" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0250569, 0.0317784, 0.0527586, 0.126558, 0.432934", \
            "0.0411752, 0.0481507, 0.0697, 0.143952, 0.450513", \
            "0.0666359, 0.0803043, 0.111535, 0.187622, 0.494523", \
            "0.105439, 0.133662, 0.198315, 0.329904, 0.648811", \
            "0.131754, 0.186178, 0.311516, 0.566097, 1.07612" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.0155445, 0.0237086, 0.050935, 0.148861, 0.556741", \
            "0.0175761, 0.0244892, 0.0509369, 0.14887, 0.556744", \
            "0.0346524, 0.0427922, 0.063074, 0.149212, 0.556745", \
            "0.0779016, 0.0932508, 0.128716, 0.207532, 0.557772", \
            "0.165128, 0.195279, 0.261858, 0.397249, 0.707041" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.0105273, 0.0126877, 0.0193324, 0.0425035, 0.138551", \
            "0.00990814, 0.0120352, 0.0188328, 0.0422779, 0.138482", \
            "0.00968893, 0.0117112, 0.0183767, 0.0419068, 0.13834", \
            "0.00980024, 0.0117258, 0.0181809, 0.0414579, 0.137989", \
            "0.0106513, 0.0124836, 0.0187208, 0.041588, 0.137687" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.0020392, -0.00383813, -0.0101357, -0.0331295, -0.129114", \
            "-0.00258605, -0.0042823, -0.010376, -0.0332148, -0.129137", \
            "-0.00297708, -0.00472066, -0.0107508, -0.0333935, -0.12919", \
            "-0.00303175, -0.00490944, -0.0111392, -0.0337578, -0.129338", \
            "-0.00224327, -0.00425578, -0.0107963, -0.0338525, -0.129523" \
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
