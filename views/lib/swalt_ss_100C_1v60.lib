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
    cell_leakage_power : 1.30082;
    leakage_power () {
      when : "!A";
      value : 0.0066773;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.59495;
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
      capacitance : 0.00264292;
      rise_capacitance : 0.00264296;
      fall_capacitance : 0.00264287;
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
            "0.0280924, 0.0412943, 0.0827027, 0.228949, 0.836629", \
            "0.0432393, 0.0560151, 0.0977565, 0.244663, 0.852696", \
            "0.067755, 0.0898702, 0.137838, 0.284564, 0.892986", \
            "0.101781, 0.144202, 0.238967, 0.427907, 1.035", \
            "0.134039, 0.202634, 0.366748, 0.716928, 1.4462" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0249867, 0.0430075, 0.103276, 0.320429, 1.22533", \
            "0.0281822, 0.0436507, 0.103274, 0.320432, 1.22533", \
            "0.0522849, 0.0673919, 0.111544, 0.320433, 1.22533", \
            "0.104919, 0.134748, 0.197904, 0.356642, 1.22533", \
            "0.199927, 0.252338, 0.372617, 0.607133, 1.29494" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.021531, 0.0301756, 0.0573643, 0.153527, 0.553219", \
            "0.0368632, 0.0461825, 0.0738194, 0.170402, 0.570273", \
            "0.0603387, 0.0775761, 0.115468, 0.212819, 0.612919", \
            "0.10216, 0.135134, 0.208602, 0.358385, 0.7627", \
            "0.161786, 0.219605, 0.350762, 0.62329, 1.19294" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.0145138, 0.0253333, 0.0612576, 0.190435, 0.728596", \
            "0.0182408, 0.0268162, 0.0612622, 0.190442, 0.728598", \
            "0.0358204, 0.0465528, 0.0728497, 0.190432, 0.728599", \
            "0.0785129, 0.0981907, 0.14211, 0.239831, 0.728598", \
            "0.168985, 0.203738, 0.2806, 0.44144, 0.842028" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.0066936, 0.00875413, 0.0152709, 0.0383648, 0.134383", \
            "0.0064093, 0.0084426, 0.0150504, 0.0382727, 0.134355", \
            "0.00646537, 0.00839881, 0.0148871, 0.0381349, 0.134305", \
            "0.00723378, 0.00903083, 0.0152441, 0.0381569, 0.13424", \
            "0.0100839, 0.0116452, 0.0174044, 0.0395398, 0.134717" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.00135126, -0.00316139, -0.00947663, -0.0324807, -0.12847", \
            "-0.00173159, -0.00348541, -0.00965578, -0.0325431, -0.128485", \
            "-0.00186461, -0.00370196, -0.00988818, -0.0326657, -0.128523", \
            "-0.00135081, -0.00339271, -0.00988031, -0.0328067, -0.128596", \
            "0.00129139, -0.00112594, -0.00835251, -0.0321577, -0.128445" \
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
