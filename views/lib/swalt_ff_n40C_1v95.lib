/* SWALT standard cells, corner ff_n40C_1v95: SKY130 ff models, -40 C, 1.95 V.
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
library (swalt_ff_n40C_1v95) {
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.0553662;
    leakage_power () {
      when : "!A";
      value : 5.69581e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.110727;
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
      capacitance : 0.00272234;
      rise_capacitance : 0.00272233;
      fall_capacitance : 0.00272236;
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
            "0.0190309, 0.0289235, 0.0599094, 0.167969, 0.615491", \
            "0.0315588, 0.0426786, 0.0727883, 0.18114, 0.629188", \
            "0.0483797, 0.0665071, 0.10835, 0.216292, 0.6639", \
            "0.0875464, 0.114257, 0.18266, 0.341102, 0.789294", \
            "0.178686, 0.215222, 0.311334, 0.556916, 1.16138" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0161884, 0.0294859, 0.0737557, 0.233085, 0.896935", \
            "0.0242293, 0.0336535, 0.0737722, 0.233088, 0.896936", \
            "0.0410018, 0.0561603, 0.0909867, 0.233548, 0.896936", \
            "0.0796761, 0.102567, 0.162027, 0.294486, 0.897066", \
            "0.181631, 0.20692, 0.286069, 0.499916, 1.03749" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0111338, 0.0153492, 0.0286001, 0.075261, 0.269026", \
            "0.0173115, 0.0248643, 0.0415388, 0.088217, 0.282029", \
            "0.0184838, 0.0311288, 0.0600418, 0.121333, 0.314732", \
            "0.00259778, 0.0243965, 0.0745594, 0.184687, 0.431355", \
            "-0.0703969, -0.0360599, 0.0460624, 0.228183, 0.648243" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.0063427, 0.0115515, 0.0288851, 0.0910139, 0.349751", \
            "0.014111, 0.0192419, 0.0324315, 0.0910266, 0.349755", \
            "0.0277105, 0.0359813, 0.0554191, 0.103022, 0.349757", \
            "0.0655761, 0.0787803, 0.110324, 0.183665, 0.383747", \
            "0.163797, 0.181049, 0.228782, 0.342132, 0.623154" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.00918896, 0.0123374, 0.0222143, 0.0566611, 0.199338", \
            "0.00915109, 0.0120326, 0.0217334, 0.056349, 0.199232", \
            "0.0101968, 0.0128699, 0.0221257, 0.0562727, 0.199113", \
            "0.0150061, 0.0172173, 0.0256772, 0.0584515, 0.199784", \
            "0.03054, 0.031952, 0.0386875, 0.0688812, 0.205991" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.00257788, -0.0052348, -0.0145687, -0.0487113, -0.191278", \
            "-0.00303251, -0.00570278, -0.0148846, -0.0488349, -0.191309", \
            "-0.00253505, -0.00561668, -0.0150922, -0.0490103, -0.19137", \
            "0.002023, -0.00192454, -0.0133118, -0.0486692, -0.191334", \
            "0.0175588, 0.0127418, -0.00127751, -0.0428835, -0.189752" \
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
