/* SWALT standard cells, corner ss_100C_1v60: SKY130 ss models, 100 C, 1.6 V.
 * Made by characterisation/char.py from ngspice runs on swalt_inv_1.pex.spice. Do not edit: regenerate.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew 0.15 ns and load 0.0005 pF. Internal energy: supply energy of the edge minus
 * leakage, minus C*V^2 on a rising output. Area = width (FIXED_BBOX) x 4.08 um.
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
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.08");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.08");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 1.30082;
    leakage_power () {
      when : "!A";
      value : 0.00667996;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.59496;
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
      max_capacitance : 0.08;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          values ( \
            "0.0280925, 0.0412943, 0.0827027, 0.228949, 0.674609", \
            "0.0432384, 0.0560159, 0.097756, 0.244662, 0.690642", \
            "0.0677567, 0.0898704, 0.137838, 0.284565, 0.730879", \
            "0.101782, 0.144202, 0.238967, 0.427906, 0.872973", \
            "0.134039, 0.202633, 0.366747, 0.716928, 1.28513" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0249867, 0.0430075, 0.103276, 0.320429, 0.98402", \
            "0.0281763, 0.0436487, 0.103274, 0.320431, 0.984022", \
            "0.0522709, 0.0673886, 0.111549, 0.320432, 0.984022", \
            "0.104922, 0.134749, 0.19791, 0.35664, 0.984022", \
            "0.199925, 0.25234, 0.372617, 0.607133, 1.09218" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0215308, 0.0301755, 0.0573643, 0.153527, 0.446651", \
            "0.0368632, 0.0461822, 0.0738192, 0.170402, 0.463689", \
            "0.0603342, 0.0775793, 0.115471, 0.212819, 0.506309", \
            "0.102158, 0.135135, 0.208601, 0.358384, 0.656149", \
            "0.161786, 0.219604, 0.350762, 0.62329, 1.07443" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.0145128, 0.0253334, 0.0612575, 0.190435, 0.585088", \
            "0.018243, 0.0268289, 0.0612581, 0.190439, 0.58509", \
            "0.0358472, 0.0465651, 0.0728409, 0.190434, 0.585091", \
            "0.0785111, 0.0981874, 0.142115, 0.239831, 0.586364", \
            "0.168985, 0.203739, 0.2806, 0.44144, 0.73581" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.00605359, 0.00619413, 0.00631091, 0.00636484, 0.00638095", \
            "0.00576923, 0.00588254, 0.0060904, 0.00627271, 0.00634696", \
            "0.00582532, 0.00583876, 0.00592708, 0.00613487, 0.00628625", \
            "0.00659378, 0.00647083, 0.00628412, 0.00615693, 0.00621903", \
            "0.00944393, 0.00908522, 0.00844443, 0.00753979, 0.00681103" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.000711383, -0.000601384, -0.000516645, -0.000480732, -0.000471058", \
            "-0.0010918, -0.000925415, -0.000695785, -0.000543117, -0.000489689", \
            "-0.00122467, -0.00114194, -0.000928185, -0.000665699, -0.000536103", \
            "-0.000710814, -0.000832712, -0.000920302, -0.000806684, -0.00062219", \
            "0.00193139, 0.00143406, 0.000607487, -0.000157712, -0.000430636" \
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
