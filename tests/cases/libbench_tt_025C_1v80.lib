/* SWALT independent bench: test case (tests/cases/libbench_case.py). Not a view: every number is
 * the bench's own simulation at tt_025C_1v80, in issue 16's format. Do not edit: regenerate.
 */
library (swalt_libbench_tt_025C_1v80) {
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
  define (swalt_noswitch, cell, string);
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
  cell (swalt_nand2_1) {
    area : 2.7600;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 0.000130956;
    leakage_power () {
      when : "!A&!B";
      value : 1.03321e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.92438e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.47507e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.000439498;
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
      capacitance : 0.00487343;
      rise_capacitance : 0.00487351;
      fall_capacitance : 0.00487335;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00474966;
      rise_capacitance : 0.00477128;
      fall_capacitance : 0.00472805;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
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
            "0.0517218, 0.0653951, 0.107634, 0.253662, 0.857024", \
            "0.0664827, 0.0799671, 0.123186, 0.271413, 0.876227", \
            "0.11146, 0.126395, 0.168408, 0.316998, 0.923768", \
            "0.216685, 0.24676, 0.320355, 0.484487, 1.09159", \
            "0.415225, 0.469591, 0.606582, 0.906928, 1.578" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0417192, 0.0586243, 0.114989, 0.317829, 1.16289", \
            "0.041701, 0.0586214, 0.114991, 0.317835, 1.16289", \
            "0.0546837, 0.0668301, 0.115941, 0.317834, 1.16289", \
            "0.109839, 0.128741, 0.176166, 0.331961, 1.16289", \
            "0.204711, 0.241276, 0.329099, 0.517215, 1.18839" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0312246, 0.0385771, 0.0621709, 0.145583, 0.491889", \
            "0.0444571, 0.0519485, 0.076096, 0.160073, 0.506639", \
            "0.0661802, 0.0790412, 0.11128, 0.19677, 0.543794", \
            "0.0889699, 0.113802, 0.175894, 0.314689, 0.674258", \
            "0.0712828, 0.115725, 0.22798, 0.480122, 1.03138" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.024731, 0.0341218, 0.0651621, 0.176179, 0.638016", \
            "0.0260518, 0.034464, 0.0650647, 0.176182, 0.638018", \
            "0.042901, 0.0520983, 0.076808, 0.176473, 0.638018", \
            "0.0868554, 0.10197, 0.140278, 0.235482, 0.639381", \
            "0.17061, 0.198278, 0.266175, 0.417139, 0.794778" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0166964, 0.0185062, 0.0270013, 0.0564123, 0.178011", \
            "0.0156444, 0.0174488, 0.026171, 0.0560648, 0.177975", \
            "0.0151888, 0.0168933, 0.0253728, 0.0553632, 0.177699", \
            "0.0153423, 0.0169601, 0.0251024, 0.0545806, 0.17701", \
            "0.0167744, 0.0183136, 0.0261492, 0.0549584, 0.176503" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00244184, -0.00400073, -0.0119848, -0.0410793, -0.162557", \
            "-0.00309424, -0.00457889, -0.0123313, -0.0412146, -0.162594", \
            "-0.00363422, -0.00514232, -0.0128417, -0.0414879, -0.162681", \
            "-0.00370066, -0.00530165, -0.0132626, -0.0419753, -0.162909", \
            "-0.00241042, -0.00412042, -0.0124848, -0.0418589, -0.163114" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0730891, 0.0861976, 0.128519, 0.277475, 0.893728", \
            "0.0889707, 0.102338, 0.145372, 0.295351, 0.912261", \
            "0.135726, 0.14885, 0.191693, 0.342208, 0.960163", \
            "0.268409, 0.291487, 0.353408, 0.51088, 1.12911", \
            "0.51252, 0.554949, 0.670581, 0.947802, 1.61607" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0600752, 0.077315, 0.134781, 0.341803, 1.20405", \
            "0.0600538, 0.0773101, 0.134785, 0.341805, 1.20405", \
            "0.064831, 0.0799744, 0.134682, 0.341805, 1.20405", \
            "0.120652, 0.138026, 0.18368, 0.351808, 1.20405", \
            "0.226789, 0.259297, 0.341492, 0.527825, 1.22537" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0391651, 0.0464233, 0.0698904, 0.153223, 0.499499", \
            "0.0517379, 0.0593268, 0.0833262, 0.167105, 0.513584", \
            "0.0722551, 0.0825022, 0.111106, 0.19669, 0.54365", \
            "0.0996769, 0.119412, 0.169762, 0.28883, 0.647336", \
            "0.0847179, 0.123512, 0.220731, 0.436174, 0.923433" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0249949, 0.0342793, 0.0651939, 0.176179, 0.638016", \
            "0.0255848, 0.034536, 0.0652313, 0.176183, 0.638018", \
            "0.0366632, 0.0451831, 0.071984, 0.176793, 0.638018", \
            "0.0756818, 0.0871636, 0.11922, 0.214706, 0.640412", \
            "0.16281, 0.1814, 0.231325, 0.356023, 0.743329" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0214045, 0.0238906, 0.0320705, 0.0612904, 0.182812", \
            "0.020675, 0.0232169, 0.0315505, 0.0609888, 0.182649", \
            "0.0202361, 0.0227376, 0.0310375, 0.0605967, 0.18248", \
            "0.0202945, 0.0227221, 0.0308443, 0.0601715, 0.18213", \
            "0.0216022, 0.0239426, 0.0318289, 0.0606485, 0.181998" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.0017026, -0.00406608, -0.0120907, -0.0412057, -0.16269", \
            "-0.00225877, -0.00451698, -0.0123546, -0.0413072, -0.162716", \
            "-0.00277829, -0.00504577, -0.0127953, -0.0415324, -0.162786", \
            "-0.00305254, -0.00540853, -0.0133012, -0.0420006, -0.162991", \
            "-0.00245378, -0.00492027, -0.0130611, -0.0421435, -0.163242" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 2.7600;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 0.000132171;
    leakage_power () {
      when : "!A&!B";
      value : 7.62341e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000220909;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.2092e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.000199447;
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
      capacitance : 0.00501224;
      rise_capacitance : 0.00501232;
      fall_capacitance : 0.00501216;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00499457;
      rise_capacitance : 0.00499455;
      fall_capacitance : 0.00499459;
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
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.107132, 0.133531, 0.217197, 0.509551, 1.07445", \
            "0.119462, 0.145411, 0.229867, 0.525249, 1.09194", \
            "0.158243, 0.183567, 0.266623, 0.561741, 1.13004", \
            "0.260994, 0.296072, 0.394037, 0.689603, 1.25733", \
            "0.462088, 0.521756, 0.673368, 1.05083, 1.63022" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0828667, 0.115625, 0.224534, 0.615594, 1.37547", \
            "0.0828966, 0.115635, 0.224535, 0.6156, 1.37547", \
            "0.0847708, 0.116154, 0.224544, 0.6156, 1.37547", \
            "0.125137, 0.154904, 0.247288, 0.616141, 1.37547", \
            "0.226678, 0.263235, 0.36923, 0.701217, 1.39413" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.024905, 0.0298585, 0.0450536, 0.0962806, 0.193883", \
            "0.0409861, 0.045734, 0.0606955, 0.111963, 0.209598", \
            "0.0661878, 0.0748826, 0.097377, 0.152224, 0.2499", \
            "0.0983132, 0.115461, 0.160257, 0.263957, 0.390802", \
            "0.0966709, 0.128384, 0.212269, 0.408254, 0.645177" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0187857, 0.0242785, 0.0424173, 0.107872, 0.235802", \
            "0.0204262, 0.0251196, 0.0421482, 0.107851, 0.235804", \
            "0.0364641, 0.0424733, 0.0583911, 0.111629, 0.235798", \
            "0.0764535, 0.0877742, 0.116145, 0.182032, 0.275425", \
            "0.154923, 0.176847, 0.230358, 0.346162, 0.486388" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0187938, 0.0214311, 0.0298182, 0.0591822, 0.115947", \
            "0.0180537, 0.0206453, 0.0291183, 0.0588, 0.115751", \
            "0.0177492, 0.0202746, 0.0286053, 0.0582632, 0.115383", \
            "0.0175384, 0.020027, 0.0282645, 0.0577137, 0.114763", \
            "0.018113, 0.020489, 0.0285122, 0.0576554, 0.114456" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "-0.000180788, -0.00260289, -0.0106932, -0.0398467, -0.0965449", \
            "-0.000622628, -0.00299861, -0.0110138, -0.0401036, -0.0967801", \
            "-0.00110263, -0.00344095, -0.0113557, -0.0403047, -0.096915", \
            "-0.00136716, -0.00375854, -0.0117255, -0.0405921, -0.0970938", \
            "-0.000355521, -0.002869, -0.0111364, -0.0404322, -0.0970826" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0863256, 0.113176, 0.197367, 0.49004, 1.05503", \
            "0.0951982, 0.121476, 0.206601, 0.50275, 1.06977", \
            "0.136919, 0.161981, 0.245178, 0.540935, 1.10975", \
            "0.255272, 0.29604, 0.39845, 0.690907, 1.25827", \
            "0.474586, 0.544412, 0.723117, 1.13156, 1.70083" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0828384, 0.115618, 0.224533, 0.615594, 1.37547", \
            "0.0827157, 0.115589, 0.224534, 0.6156, 1.37547", \
            "0.0869646, 0.11649, 0.224497, 0.6156, 1.37547", \
            "0.14111, 0.173209, 0.256843, 0.615445, 1.37547", \
            "0.238427, 0.290431, 0.420087, 0.73301, 1.39149" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0212498, 0.0257522, 0.040015, 0.0901704, 0.187275", \
            "0.0357462, 0.0413059, 0.0559788, 0.106442, 0.203657", \
            "0.0531641, 0.063873, 0.0896196, 0.146726, 0.244097", \
            "0.0668941, 0.0886961, 0.141401, 0.253461, 0.384214", \
            "0.0319802, 0.0729376, 0.17252, 0.385776, 0.631484" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0128119, 0.0183642, 0.0367765, 0.102765, 0.230937", \
            "0.0167195, 0.020862, 0.0371629, 0.102767, 0.23094", \
            "0.0323933, 0.0387408, 0.0553001, 0.107449, 0.230939", \
            "0.072335, 0.0843497, 0.113388, 0.179619, 0.272432", \
            "0.151412, 0.17447, 0.228916, 0.344478, 0.484321" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0155389, 0.0182224, 0.0266623, 0.0560572, 0.112831", \
            "0.0146982, 0.017325, 0.025868, 0.0556289, 0.112613", \
            "0.0144316, 0.0169526, 0.0253042, 0.0550306, 0.112204", \
            "0.0146576, 0.0170763, 0.0251898, 0.0545313, 0.111569", \
            "0.0160226, 0.0183377, 0.026195, 0.0550033, 0.11156" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "-0.00249801, -0.00480158, -0.0127697, -0.0418553, -0.0985348", \
            "-0.00298463, -0.00516297, -0.0128861, -0.0417655, -0.0983737", \
            "-0.00353068, -0.00572818, -0.0133347, -0.0419457, -0.0984241", \
            "-0.00370506, -0.00607018, -0.0139104, -0.0424404, -0.098707", \
            "-0.0024834, -0.00504132, -0.0133499, -0.0425357, -0.0989564" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 4.1400;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.000392226;
    leakage_power () {
      when : "!A";
      value : 0.000476765;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000307688;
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
      capacitance : 0.0105608;
      rise_capacitance : 0.0106128;
      fall_capacitance : 0.0105087;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.056;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.321818, 0.3526, 0.450881, 0.805041, 1.42121", \
            "0.305727, 0.341273, 0.451628, 0.820817, 1.44279", \
            "0.332114, 0.366796, 0.478637, 0.858733, 1.4893", \
            "0.542705, 0.576719, 0.686202, 1.06529, 1.70228", \
            "1.18582, 1.22777, 1.34732, 1.73252, 2.36895" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.190567, 0.223443, 0.333192, 0.729194, 1.41189", \
            "0.19231, 0.225185, 0.334902, 0.730581, 1.41284", \
            "0.19369, 0.226486, 0.336047, 0.73157, 1.41374", \
            "0.194778, 0.227551, 0.337021, 0.732379, 1.41446", \
            "0.224152, 0.24944, 0.343506, 0.732928, 1.41495" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.103536, 0.112059, 0.140362, 0.243431, 0.422579", \
            "0.121682, 0.130791, 0.1602, 0.264426, 0.444059", \
            "0.182534, 0.192557, 0.223797, 0.329975, 0.510343", \
            "0.394403, 0.408346, 0.446452, 0.561079, 0.745073", \
            "0.920815, 0.946339, 1.01675, 1.19002, 1.39893" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.0583823, 0.0676809, 0.0988777, 0.212353, 0.408847", \
            "0.0593728, 0.0687376, 0.100076, 0.213615, 0.410001", \
            "0.0598661, 0.0692505, 0.10065, 0.214275, 0.410677", \
            "0.0669495, 0.0745207, 0.102308, 0.21463, 0.411029", \
            "0.0896719, 0.100379, 0.133576, 0.235338, 0.413243" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.056933, 0.0604564, 0.0716739, 0.112663, 0.184487", \
            "0.0504435, 0.0547466, 0.0678854, 0.111147, 0.183816", \
            "0.0465643, 0.0507684, 0.0642227, 0.10925, 0.183225", \
            "0.0532017, 0.0573878, 0.0706558, 0.115762, 0.190796", \
            "0.0798144, 0.0849084, 0.100054, 0.146745, 0.222015" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.0241837, 0.0227652, 0.0182302, 0.00322639, -0.0215941", \
            "0.0243753, 0.0232183, 0.0191087, 0.00442838, -0.0202738", \
            "0.0349249, 0.0342564, 0.0310834, 0.0172524, -0.00722278", \
            "0.0720999, 0.0732064, 0.0738639, 0.0646614, 0.0420282", \
            "0.159836, 0.163858, 0.173148, 0.183592, 0.173914" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    area : 8.2800;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply at 1.8 V (test case; the bench's own simulation)";
    cell_leakage_power : 201876;
    leakage_power () {
      when : "!A&!X";
      value : 0.000449603;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 216066;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 591440;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 0.00135774;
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
      capacitance : 0.00513773;
      rise_capacitance : 0.00513777;
      fall_capacitance : 0.00513769;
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
  cell (swalt_tap) {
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
}
