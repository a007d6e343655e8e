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
    cell_leakage_power : 0.000484928;
    leakage_power () {
      when : "!A";
      value : 1.90674e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000969665;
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
      capacitance : 0.00470803;
      rise_capacitance : 0.00470786;
      fall_capacitance : 0.00470821;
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
            "0.0307137, 0.0419365, 0.0760852, 0.192334, 0.670531", \
            "0.0482233, 0.0585541, 0.0921238, 0.20952, 0.689218", \
            "0.0870091, 0.10291, 0.139575, 0.255984, 0.736551", \
            "0.175144, 0.206239, 0.277986, 0.426332, 0.905444", \
            "0.362371, 0.414417, 0.541697, 0.815925, 1.39535" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0229453, 0.0363969, 0.0812603, 0.242654, 0.91497", \
            "0.0239307, 0.0363789, 0.0812724, 0.242659, 0.914973", \
            "0.041347, 0.0524681, 0.0864419, 0.242661, 0.914973", \
            "0.0807052, 0.1015, 0.148605, 0.269228, 0.914973", \
            "0.143437, 0.18231, 0.271863, 0.450906, 0.967986" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0138318, 0.0173266, 0.0280084, 0.0652006, 0.219353", \
            "0.0230866, 0.0289848, 0.042471, 0.0799137, 0.234193", \
            "0.028346, 0.0392238, 0.0642386, 0.116603, 0.271437", \
            "0.0144184, 0.0354979, 0.084442, 0.186596, 0.402033", \
            "-0.0741762, -0.036504, 0.0517484, 0.239161, 0.632472" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.00695281, 0.0110168, 0.0244548, 0.0725622, 0.272767", \
            "0.0130091, 0.0169123, 0.0272444, 0.0725748, 0.272772", \
            "0.0257932, 0.032181, 0.0475156, 0.0846257, 0.272773", \
            "0.0557302, 0.0683616, 0.0969273, 0.157241, 0.310611", \
            "0.113952, 0.137128, 0.189731, 0.298308, 0.530563" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.0145085, 0.0178409, 0.0280236, 0.0627245, 0.205512", \
            "0.0138015, 0.0168701, 0.0268933, 0.0619785, 0.205248", \
            "0.0137652, 0.0166772, 0.0263932, 0.0611953, 0.204754", \
            "0.0144454, 0.0172248, 0.0266265, 0.060864, 0.20399", \
            "0.0171173, 0.0196987, 0.0287051, 0.0621751, 0.20413" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.00389576, -0.00648659, -0.0157519, -0.049862, -0.192418", \
            "-0.00475008, -0.0072803, -0.0162542, -0.0500548, -0.192472", \
            "-0.00511043, -0.00779856, -0.0168509, -0.050413, -0.192587", \
            "-0.00466334, -0.00756937, -0.0170578, -0.0509103, -0.192861", \
            "-0.00201537, -0.00520596, -0.015331, -0.0502072, -0.192889" \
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
