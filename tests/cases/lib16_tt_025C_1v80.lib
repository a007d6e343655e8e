/* Written for the tests of verilog.py and func.py (tests/cases/) in the Liberty format this library
 * writes, every cell, corner tt_025C_1v80. The figures are made up, plausible in size,
 * not measured: only the structure (own indices per table, loads per pin, dont_use with swalt_noswitch
 * and no timing for a cell that does not switch; an oscillator dont_use with its reason, swalt_static, no
 * function and no timing on its output) is what the tests rely on.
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
  define (swalt_noswitch, cell, string);
  define (swalt_static, cell, string);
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
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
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
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.04725, 0.0585, 0.096, 0.231, 0.7935", \
            "0.06125, 0.0725, 0.11, 0.245, 0.8075", \
            "0.09625, 0.1075, 0.145, 0.28, 0.8425", \
            "0.21875, 0.23, 0.2675, 0.4025, 0.965", \
            "0.56875, 0.58, 0.6175, 0.7525, 1.315" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0265, 0.043, 0.098, 0.296, 1.121", \
            "0.0305, 0.047, 0.102, 0.3, 1.125", \
            "0.0405, 0.057, 0.112, 0.31, 1.135", \
            "0.0755, 0.092, 0.147, 0.345, 1.17", \
            "0.1755, 0.192, 0.247, 0.445, 1.27" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.02155, 0.0262, 0.0417, 0.0975, 0.33", \
            "0.02955, 0.0342, 0.0497, 0.1055, 0.338", \
            "0.04955, 0.0542, 0.0697, 0.1255, 0.358", \
            "0.11955, 0.1242, 0.1397, 0.1955, 0.428", \
            "0.31955, 0.3242, 0.3397, 0.3955, 0.628" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0126, 0.018, 0.036, 0.1008, 0.3708", \
            "0.0158, 0.0212, 0.0392, 0.104, 0.374", \
            "0.0238, 0.0292, 0.0472, 0.112, 0.382", \
            "0.0518, 0.0572, 0.0752, 0.14, 0.41", \
            "0.1318, 0.1372, 0.1552, 0.22, 0.49" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.01283, 0.01526, 0.02336, 0.05252, 0.17402", \
            "0.01291, 0.01534, 0.02344, 0.0526, 0.1741", \
            "0.01311, 0.01554, 0.02364, 0.0528, 0.1743", \
            "0.01381, 0.01624, 0.02434, 0.0535, 0.175", \
            "0.01581, 0.01824, 0.02634, 0.0555, 0.177" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.0008, -0.00323, -0.01133, -0.04049, -0.16199", \
            "-0.00076, -0.00319, -0.01129, -0.04045, -0.16195", \
            "-0.00066, -0.00309, -0.01119, -0.04035, -0.16185", \
            "-0.00031, -0.00274, -0.01084, -0.04, -0.1615", \
            "0.00069, -0.00174, -0.00984, -0.039, -0.1605" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 6.9072;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "0.09725, 0.113, 0.16175, 0.3335, 0.8435", \
            "0.11125, 0.127, 0.17575, 0.3475, 0.8575", \
            "0.14625, 0.162, 0.21075, 0.3825, 0.8925", \
            "0.26875, 0.2845, 0.33325, 0.505, 1.015", \
            "0.61875, 0.6345, 0.68325, 0.855, 1.365" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "0.0265, 0.0496, 0.1211, 0.373, 1.121", \
            "0.0305, 0.0536, 0.1251, 0.377, 1.125", \
            "0.0405, 0.0636, 0.1351, 0.387, 1.135", \
            "0.0755, 0.0986, 0.1701, 0.422, 1.17", \
            "0.1755, 0.1986, 0.2701, 0.522, 1.27" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "0.10355, 0.11006, 0.13021, 0.2012, 0.412", \
            "0.11155, 0.11806, 0.13821, 0.2092, 0.42", \
            "0.13155, 0.13806, 0.15821, 0.2292, 0.44", \
            "0.20155, 0.20806, 0.22821, 0.2992, 0.51", \
            "0.40155, 0.40806, 0.42821, 0.4992, 0.71" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "0.0126, 0.02016, 0.04356, 0.126, 0.3708", \
            "0.0158, 0.02336, 0.04676, 0.1292, 0.374", \
            "0.0238, 0.03136, 0.05476, 0.1372, 0.382", \
            "0.0518, 0.05936, 0.08276, 0.1652, 0.41", \
            "0.1318, 0.13936, 0.16276, 0.2452, 0.49" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "0.01283, 0.016232, 0.026762, 0.06386, 0.17402", \
            "0.01291, 0.016312, 0.026842, 0.06394, 0.1741", \
            "0.01311, 0.016512, 0.027042, 0.06414, 0.1743", \
            "0.01381, 0.017212, 0.027742, 0.06484, 0.175", \
            "0.01581, 0.019212, 0.029742, 0.06684, 0.177" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0026, 0.0091, 0.032, 0.1");
          values ( \
            "-0.0008, -0.004202, -0.014732, -0.05183, -0.16199", \
            "-0.00076, -0.004162, -0.014692, -0.05179, -0.16195", \
            "-0.00066, -0.004062, -0.014592, -0.05169, -0.16185", \
            "-0.00031, -0.003712, -0.014242, -0.05134, -0.1615", \
            "0.00069, -0.002712, -0.013242, -0.05034, -0.1605" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 6.9072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A&!B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.08;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.05225, 0.06425, 0.1025, 0.2285, 0.6485", \
            "0.06625, 0.07825, 0.1165, 0.2425, 0.6625", \
            "0.10125, 0.11325, 0.1515, 0.2775, 0.6975", \
            "0.22375, 0.23575, 0.274, 0.4, 0.82", \
            "0.57375, 0.58575, 0.624, 0.75, 1.17" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.0265, 0.0441, 0.1002, 0.285, 0.901", \
            "0.0305, 0.0481, 0.1042, 0.289, 0.905", \
            "0.0405, 0.0581, 0.1142, 0.299, 0.915", \
            "0.0755, 0.0931, 0.1492, 0.334, 0.95", \
            "0.1755, 0.1931, 0.2492, 0.434, 1.05" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.03355, 0.03851, 0.05432, 0.1064, 0.28", \
            "0.04155, 0.04651, 0.06232, 0.1144, 0.288", \
            "0.06155, 0.06651, 0.08232, 0.1344, 0.308", \
            "0.13155, 0.13651, 0.15232, 0.2044, 0.378", \
            "0.33155, 0.33651, 0.35232, 0.4044, 0.578" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.0126, 0.01836, 0.03672, 0.0972, 0.2988", \
            "0.0158, 0.02156, 0.03992, 0.1004, 0.302", \
            "0.0238, 0.02956, 0.04792, 0.1084, 0.31", \
            "0.0518, 0.05756, 0.07592, 0.1364, 0.338", \
            "0.1318, 0.13756, 0.15592, 0.2164, 0.418" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.01283, 0.015422, 0.023684, 0.0509, 0.14162", \
            "0.01291, 0.015502, 0.023764, 0.05098, 0.1417", \
            "0.01311, 0.015702, 0.023964, 0.05118, 0.1419", \
            "0.01381, 0.016402, 0.024664, 0.05188, 0.1426", \
            "0.01581, 0.018402, 0.026664, 0.05388, 0.1446" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "-0.0008, -0.003392, -0.011654, -0.03887, -0.12959", \
            "-0.00076, -0.003352, -0.011614, -0.03883, -0.12955", \
            "-0.00066, -0.003252, -0.011514, -0.03873, -0.12945", \
            "-0.00031, -0.002902, -0.011164, -0.03838, -0.1291", \
            "0.00069, -0.001902, -0.010164, -0.03738, -0.1281" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.05725, 0.06925, 0.1075, 0.2335, 0.6535", \
            "0.07125, 0.08325, 0.1215, 0.2475, 0.6675", \
            "0.10625, 0.11825, 0.1565, 0.2825, 0.7025", \
            "0.22875, 0.24075, 0.279, 0.405, 0.825", \
            "0.57875, 0.59075, 0.629, 0.755, 1.175" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.0265, 0.0441, 0.1002, 0.285, 0.901", \
            "0.0305, 0.0481, 0.1042, 0.289, 0.905", \
            "0.0405, 0.0581, 0.1142, 0.299, 0.915", \
            "0.0755, 0.0931, 0.1492, 0.334, 0.95", \
            "0.1755, 0.1931, 0.2492, 0.434, 1.05" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.03755, 0.04251, 0.05832, 0.1104, 0.284", \
            "0.04555, 0.05051, 0.06632, 0.1184, 0.292", \
            "0.06555, 0.07051, 0.08632, 0.1384, 0.312", \
            "0.13555, 0.14051, 0.15632, 0.2084, 0.382", \
            "0.33555, 0.34051, 0.35632, 0.4084, 0.582" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.0126, 0.01836, 0.03672, 0.0972, 0.2988", \
            "0.0158, 0.02156, 0.03992, 0.1004, 0.302", \
            "0.0238, 0.02956, 0.04792, 0.1084, 0.31", \
            "0.0518, 0.05756, 0.07592, 0.1364, 0.338", \
            "0.1318, 0.13756, 0.15592, 0.2164, 0.418" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "0.01283, 0.015422, 0.023684, 0.0509, 0.14162", \
            "0.01291, 0.015502, 0.023764, 0.05098, 0.1417", \
            "0.01311, 0.015702, 0.023964, 0.05118, 0.1419", \
            "0.01381, 0.016402, 0.024664, 0.05188, 0.1426", \
            "0.01581, 0.018402, 0.026664, 0.05388, 0.1446" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0021, 0.0072, 0.024, 0.08");
          values ( \
            "-0.0008, -0.003392, -0.011654, -0.03887, -0.12959", \
            "-0.00076, -0.003352, -0.011614, -0.03883, -0.12955", \
            "-0.00066, -0.003252, -0.011514, -0.03873, -0.12945", \
            "-0.00031, -0.002902, -0.011164, -0.03838, -0.1291", \
            "0.00069, -0.001902, -0.010164, -0.03738, -0.1281" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 6.9072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A&!B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.06;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.08725, 0.09625, 0.12475, 0.2185, 0.5335", \
            "0.10125, 0.11025, 0.13875, 0.2325, 0.5475", \
            "0.13625, 0.14525, 0.17375, 0.2675, 0.5825", \
            "0.25875, 0.26775, 0.29625, 0.39, 0.705", \
            "0.60875, 0.61775, 0.64625, 0.74, 1.055" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.0265, 0.0397, 0.0815, 0.219, 0.681", \
            "0.0305, 0.0437, 0.0855, 0.223, 0.685", \
            "0.0405, 0.0537, 0.0955, 0.233, 0.695", \
            "0.0755, 0.0887, 0.1305, 0.268, 0.73", \
            "0.1755, 0.1887, 0.2305, 0.368, 0.83" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.02355, 0.02727, 0.03905, 0.0778, 0.208", \
            "0.03155, 0.03527, 0.04705, 0.0858, 0.216", \
            "0.05155, 0.05527, 0.06705, 0.1058, 0.236", \
            "0.12155, 0.12527, 0.13705, 0.1758, 0.306", \
            "0.32155, 0.32527, 0.33705, 0.3758, 0.506" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.0126, 0.01692, 0.0306, 0.0756, 0.2268", \
            "0.0158, 0.02012, 0.0338, 0.0788, 0.23", \
            "0.0238, 0.02812, 0.0418, 0.0868, 0.238", \
            "0.0518, 0.05612, 0.0698, 0.1148, 0.266", \
            "0.1318, 0.13612, 0.1498, 0.1948, 0.346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.01283, 0.014774, 0.02093, 0.04118, 0.10922", \
            "0.01291, 0.014854, 0.02101, 0.04126, 0.1093", \
            "0.01311, 0.015054, 0.02121, 0.04146, 0.1095", \
            "0.01381, 0.015754, 0.02191, 0.04216, 0.1102", \
            "0.01581, 0.017754, 0.02391, 0.04416, 0.1122" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "-0.0008, -0.002744, -0.0089, -0.02915, -0.09719", \
            "-0.00076, -0.002704, -0.00886, -0.02911, -0.09715", \
            "-0.00066, -0.002604, -0.00876, -0.02901, -0.09705", \
            "-0.00031, -0.002254, -0.00841, -0.02866, -0.0967", \
            "0.00069, -0.001254, -0.00741, -0.02766, -0.0957" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.07725, 0.08625, 0.11475, 0.2085, 0.5235", \
            "0.09125, 0.10025, 0.12875, 0.2225, 0.5375", \
            "0.12625, 0.13525, 0.16375, 0.2575, 0.5725", \
            "0.24875, 0.25775, 0.28625, 0.38, 0.695", \
            "0.59875, 0.60775, 0.63625, 0.73, 1.045" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.0265, 0.0397, 0.0815, 0.219, 0.681", \
            "0.0305, 0.0437, 0.0855, 0.223, 0.685", \
            "0.0405, 0.0537, 0.0955, 0.233, 0.695", \
            "0.0755, 0.0887, 0.1305, 0.268, 0.73", \
            "0.1755, 0.1887, 0.2305, 0.368, 0.83" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.02455, 0.02827, 0.04005, 0.0788, 0.209", \
            "0.03255, 0.03627, 0.04805, 0.0868, 0.217", \
            "0.05255, 0.05627, 0.06805, 0.1068, 0.237", \
            "0.12255, 0.12627, 0.13805, 0.1768, 0.307", \
            "0.32255, 0.32627, 0.33805, 0.3768, 0.507" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.0126, 0.01692, 0.0306, 0.0756, 0.2268", \
            "0.0158, 0.02012, 0.0338, 0.0788, 0.23", \
            "0.0238, 0.02812, 0.0418, 0.0868, 0.238", \
            "0.0518, 0.05612, 0.0698, 0.1148, 0.266", \
            "0.1318, 0.13612, 0.1498, 0.1948, 0.346" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "0.01283, 0.014774, 0.02093, 0.04118, 0.10922", \
            "0.01291, 0.014854, 0.02101, 0.04126, 0.1093", \
            "0.01311, 0.015054, 0.02121, 0.04146, 0.1095", \
            "0.01381, 0.015754, 0.02191, 0.04216, 0.1102", \
            "0.01581, 0.017754, 0.02391, 0.04416, 0.1122" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0017, 0.0055, 0.018, 0.06");
          values ( \
            "-0.0008, -0.002744, -0.0089, -0.02915, -0.09719", \
            "-0.00076, -0.002704, -0.00886, -0.02911, -0.09715", \
            "-0.00066, -0.002604, -0.00876, -0.02901, -0.09705", \
            "-0.00031, -0.002254, -0.00841, -0.02866, -0.0967", \
            "0.00069, -0.001254, -0.00741, -0.02766, -0.0957" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at tt_025C_1v80: stuck: window wider than the supply (made up for this test) */
    area : 22.032;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply: X holds 0 and 1.8 V at every input (made up for this test)";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 1.5;
    }
  }
  cell (swalt_tist_k1) {
    /* does not switch at tt_025C_1v80: stuck: window wider than the supply (made up for this test) */
    area : 16.5648;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply: X holds 0 and 1.8 V at every input (made up for this test)";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05;
      max_transition : 1.5;
    }
  }
  cell (swalt_tist_k1o5) {
    area : 22.032;
    cell_footprint : "swalt_tist_k1o5";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.04;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "0.25725, 0.2625, 0.2835, 0.3435, 0.5535", \
            "0.27125, 0.2765, 0.2975, 0.3575, 0.5675", \
            "0.30625, 0.3115, 0.3325, 0.3925, 0.6025", \
            "0.42875, 0.434, 0.455, 0.515, 0.725", \
            "0.77875, 0.784, 0.805, 0.865, 1.075" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "0.0265, 0.0342, 0.065, 0.153, 0.461", \
            "0.0305, 0.0382, 0.069, 0.157, 0.465", \
            "0.0405, 0.0482, 0.079, 0.167, 0.475", \
            "0.0755, 0.0832, 0.114, 0.202, 0.51", \
            "0.1755, 0.1832, 0.214, 0.302, 0.61" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "0.21355, 0.21572, 0.2244, 0.2492, 0.336", \
            "0.22155, 0.22372, 0.2324, 0.2572, 0.344", \
            "0.24155, 0.24372, 0.2524, 0.2772, 0.364", \
            "0.31155, 0.31372, 0.3224, 0.3472, 0.434", \
            "0.51155, 0.51372, 0.5224, 0.5472, 0.634" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "0.0126, 0.01512, 0.0252, 0.054, 0.1548", \
            "0.0158, 0.01832, 0.0284, 0.0572, 0.158", \
            "0.0238, 0.02632, 0.0364, 0.0652, 0.166", \
            "0.0518, 0.05432, 0.0644, 0.0932, 0.194", \
            "0.1318, 0.13432, 0.1444, 0.1732, 0.274" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "0.01283, 0.013964, 0.0185, 0.03146, 0.07682", \
            "0.01291, 0.014044, 0.01858, 0.03154, 0.0769", \
            "0.01311, 0.014244, 0.01878, 0.03174, 0.0771", \
            "0.01381, 0.014944, 0.01948, 0.03244, 0.0778", \
            "0.01581, 0.016944, 0.02148, 0.03444, 0.0798" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0012, 0.004, 0.012, 0.04");
          values ( \
            "-0.0008, -0.001934, -0.00647, -0.01943, -0.06479", \
            "-0.00076, -0.001894, -0.00643, -0.01939, -0.06475", \
            "-0.00066, -0.001794, -0.00633, -0.01929, -0.06465", \
            "-0.00031, -0.001444, -0.00598, -0.01894, -0.0643", \
            "0.00069, -0.000444, -0.00498, -0.01794, -0.0633" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 9.6624;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.0001;
    leakage_power () {
      when : "!A";
      value : 0.0001;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0001;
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
      capacitance : 0.0046;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0046;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.07;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "0.06725, 0.07775, 0.113, 0.2285, 0.5885", \
            "0.08125, 0.09175, 0.127, 0.2425, 0.6025", \
            "0.11625, 0.12675, 0.162, 0.2775, 0.6375", \
            "0.23875, 0.24925, 0.2845, 0.4, 0.76", \
            "0.58875, 0.59925, 0.6345, 0.75, 1.11" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "0.0265, 0.0419, 0.0936, 0.263, 0.791", \
            "0.0305, 0.0459, 0.0976, 0.267, 0.795", \
            "0.0405, 0.0559, 0.1076, 0.277, 0.805", \
            "0.0755, 0.0909, 0.1426, 0.312, 0.84", \
            "0.1755, 0.1909, 0.2426, 0.412, 0.94" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "0.04355, 0.04789, 0.06246, 0.1102, 0.259", \
            "0.05155, 0.05589, 0.07046, 0.1182, 0.267", \
            "0.07155, 0.07589, 0.09046, 0.1382, 0.287", \
            "0.14155, 0.14589, 0.16046, 0.2082, 0.357", \
            "0.34155, 0.34589, 0.36046, 0.4082, 0.557" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "0.0126, 0.01764, 0.03456, 0.09, 0.2628", \
            "0.0158, 0.02084, 0.03776, 0.0932, 0.266", \
            "0.0238, 0.02884, 0.04576, 0.1012, 0.274", \
            "0.0518, 0.05684, 0.07376, 0.1292, 0.302", \
            "0.1318, 0.13684, 0.15376, 0.2092, 0.382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "0.01283, 0.015098, 0.022712, 0.04766, 0.12542", \
            "0.01291, 0.015178, 0.022792, 0.04774, 0.1255", \
            "0.01311, 0.015378, 0.022992, 0.04794, 0.1257", \
            "0.01381, 0.016078, 0.023692, 0.04864, 0.1264", \
            "0.01581, 0.018078, 0.025692, 0.05064, 0.1284" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0019, 0.0066, 0.022, 0.07");
          values ( \
            "-0.0008, -0.003068, -0.010682, -0.03563, -0.11339", \
            "-0.00076, -0.003028, -0.010642, -0.03559, -0.11335", \
            "-0.00066, -0.002928, -0.010542, -0.03549, -0.11325", \
            "-0.00031, -0.002578, -0.010192, -0.03514, -0.1129", \
            "0.00069, -0.001578, -0.009192, -0.03414, -0.1119" \
          );
        }
      }
    }
  }
  cell (swalt_tap) {
    /* well and substrate tie: no logic, no devices */
    area : 1.8768;
    cell_footprint : "swalt_tap";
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
  cell (swalt_ring) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs */
    area : 24.3984;
    cell_footprint : "swalt_ring";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 0.00078;
    leakage_power () {
      when : "!EN";
      value : 0.00078;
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
    pin (EN) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0054;
      rise_capacitance : 0.0054;
      fall_capacitance : 0.0054;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (swalt_relosc) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs */
    area : 48.7968;
    cell_footprint : "swalt_relosc";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 0.00074;
    leakage_power () {
      when : "!EN";
      value : 0.00074;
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
    pin (EN) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0049;
      rise_capacitance : 0.0049;
      fall_capacitance : 0.0049;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
