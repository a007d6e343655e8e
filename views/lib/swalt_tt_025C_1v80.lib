/* SWALT standard cells, corner tt_025C_1v80: SKY130 tt models, 25 C, 1.8 V.
 * Made by characterisation/char.py from ngspice runs on swalt_inv_1.pex.spice. Do not edit: regenerate.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew 0.15 ns and load 0.0005 pF. Internal energy: supply energy of the edge minus
 * leakage, minus C*V^2 on a rising output. Area = width (FIXED_BBOX) x 4.08 um.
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
    cell_leakage_power : 0.237622;
    leakage_power () {
      when : "!A";
      value : 0.000201809;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.475042;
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
      capacitance : 0.00268499;
      rise_capacitance : 0.00268503;
      fall_capacitance : 0.00268494;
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
            "0.0217766, 0.032444, 0.0656724, 0.182167, 0.536629", \
            "0.0359805, 0.0469625, 0.0799527, 0.197003, 0.551862", \
            "0.0555268, 0.075255, 0.11878, 0.235274, 0.590228", \
            "0.089904, 0.123466, 0.203284, 0.371857, 0.726942", \
            "0.150388, 0.200514, 0.32514, 0.615296, 1.12034" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0188735, 0.0333494, 0.0816537, 0.255615, 0.787187", \
            "0.0249199, 0.0359479, 0.0816437, 0.255617, 0.787189", \
            "0.045471, 0.0600235, 0.0955317, 0.255614, 0.787189", \
            "0.0876082, 0.114476, 0.175043, 0.308455, 0.787845", \
            "0.176984, 0.215571, 0.316109, 0.538, 0.942962" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0149727, 0.0208246, 0.0391293, 0.103658, 0.30025", \
            "0.0261238, 0.0345015, 0.0538743, 0.118651, 0.315356", \
            "0.0370746, 0.0520205, 0.0852147, 0.156555, 0.353227", \
            "0.0463541, 0.0733186, 0.134641, 0.263779, 0.487028", \
            "0.0320995, 0.0769955, 0.181083, 0.405717, 0.793302" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.00917843, 0.016403, 0.040317, 0.126189, 0.388493", \
            "0.0158805, 0.0214107, 0.0412613, 0.126198, 0.388495", \
            "0.0309646, 0.0403938, 0.0619186, 0.130302, 0.388497", \
            "0.0690089, 0.0854522, 0.123268, 0.205551, 0.408242", \
            "0.156424, 0.183061, 0.245336, 0.382521, 0.629154" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.00733223, 0.00756445, 0.00779962, 0.00792259, 0.00796286", \
            "0.00708089, 0.00717072, 0.00741801, 0.00773041, 0.00788863", \
            "0.00744815, 0.00739105, 0.0073643, 0.00753668, 0.00777357", \
            "0.00951183, 0.00921085, 0.00870826, 0.00811393, 0.00786177", \
            "0.0164974, 0.0157378, 0.0143531, 0.0122973, 0.0101982" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.00115819, -0.000997503, -0.00086599, -0.000808249, -0.000791147", \
            "-0.00160392, -0.00141847, -0.00112332, -0.000902646, -0.000819741", \
            "-0.00160998, -0.00158201, -0.00138635, -0.00106761, -0.000885499", \
            "2.40986e-05, -0.000441201, -0.00097365, -0.00110234, -0.000955551", \
            "0.0067945, 0.0056182, 0.00332565, 0.000788778, -0.000263196" \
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
