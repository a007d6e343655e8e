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
    cell_leakage_power : 0.000130951;
    leakage_power () {
      when : "!A&!B";
      value : 1.03313e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.92405e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.47419e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.000439491;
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
      capacitance : 0.00442108;
      rise_capacitance : 0.00442118;
      fall_capacitance : 0.00442099;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00429415;
      rise_capacitance : 0.0043158;
      fall_capacitance : 0.0042725;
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
            "0.0453053, 0.0594733, 0.102131, 0.248279, 0.851655", \
            "0.0604341, 0.0740603, 0.11755, 0.265998, 0.870863", \
            "0.103744, 0.120202, 0.162851, 0.311552, 0.918399", \
            "0.201276, 0.234317, 0.312089, 0.479077, 1.08621", \
            "0.387988, 0.44701, 0.591118, 0.898362, 1.57264" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0344335, 0.0513359, 0.107706, 0.31055, 1.15562", \
            "0.0344036, 0.0513281, 0.107708, 0.310556, 1.15562", \
            "0.0501923, 0.0613782, 0.10914, 0.310556, 1.15562", \
            "0.100199, 0.121006, 0.170814, 0.325612, 1.15562", \
            "0.185994, 0.226299, 0.31949, 0.511822, 1.18175" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0278667, 0.0353599, 0.0590542, 0.142491, 0.488798", \
            "0.0409992, 0.048663, 0.0729328, 0.156978, 0.503553", \
            "0.0596608, 0.0736931, 0.107585, 0.193665, 0.540708", \
            "0.0764151, 0.103513, 0.168866, 0.310626, 0.671172", \
            "0.0489492, 0.0973008, 0.215264, 0.472834, 1.0277" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0206075, 0.0300392, 0.0611329, 0.172173, 0.634015", \
            "0.0226079, 0.0307264, 0.0610107, 0.172177, 0.634016", \
            "0.0384371, 0.048228, 0.0737391, 0.172576, 0.634016", \
            "0.0791561, 0.0957307, 0.135892, 0.232621, 0.635483", \
            "0.15645, 0.186895, 0.258605, 0.412732, 0.791833" \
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
            "0.0144063, 0.0162747, 0.0248564, 0.0542924, 0.175895", \
            "0.0133942, 0.015216, 0.023995, 0.0539364, 0.175859", \
            "0.0130175, 0.0147232, 0.0232121, 0.0532278, 0.175581", \
            "0.0132324, 0.0148459, 0.0229788, 0.0524533, 0.17489", \
            "0.0147221, 0.0162497, 0.0240605, 0.0528493, 0.174385" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00250522, -0.00404045, -0.0119947, -0.0410813, -0.162557", \
            "-0.00320621, -0.00466404, -0.0123606, -0.0412194, -0.162595", \
            "-0.00371364, -0.00521398, -0.0128821, -0.0414974, -0.162682", \
            "-0.003709, -0.00531464, -0.0132821, -0.0419874, -0.162911", \
            "-0.00233939, -0.00406394, -0.0124612, -0.0418578, -0.163116" \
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
            "0.0671623, 0.0804449, 0.122946, 0.271979, 0.888246", \
            "0.0829463, 0.0964797, 0.139731, 0.289844, 0.906786", \
            "0.129908, 0.143075, 0.186054, 0.336683, 0.954685", \
            "0.257244, 0.281719, 0.346146, 0.50537, 1.12363", \
            "0.492275, 0.537003, 0.657032, 0.939626, 1.61059" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0526327, 0.0698827, 0.127346, 0.334368, 1.19662", \
            "0.0525934, 0.0698741, 0.127349, 0.33437, 1.19662", \
            "0.0585781, 0.0733585, 0.127264, 0.334371, 1.19662", \
            "0.112169, 0.130833, 0.178616, 0.345115, 1.19662", \
            "0.210646, 0.245846, 0.332273, 0.522394, 1.21852" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.03586, 0.0432355, 0.0667773, 0.150126, 0.496402", \
            "0.0482406, 0.0560227, 0.080177, 0.164009, 0.510494", \
            "0.0672615, 0.0781574, 0.107591, 0.193581, 0.54056", \
            "0.0898165, 0.111187, 0.163987, 0.285111, 0.64424", \
            "0.0651882, 0.10744, 0.209764, 0.429955, 0.919916" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0209435, 0.0302361, 0.061172, 0.172173, 0.634015", \
            "0.0217857, 0.0306016, 0.061217, 0.172177, 0.634016", \
            "0.0328244, 0.0415101, 0.0684799, 0.172875, 0.634016", \
            "0.0701725, 0.0823283, 0.115369, 0.211393, 0.636498", \
            "0.153879, 0.17359, 0.225535, 0.352155, 0.740085" \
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
            "0.0192529, 0.021754, 0.0299484, 0.0591736, 0.180696", \
            "0.018501, 0.021056, 0.0294122, 0.0588682, 0.180533", \
            "0.0180877, 0.0205917, 0.0288989, 0.0584719, 0.180363", \
            "0.0181828, 0.0206072, 0.0287247, 0.0580499, 0.180012", \
            "0.0195319, 0.0218646, 0.0297366, 0.0585403, 0.179882" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00175512, -0.00409205, -0.0120976, -0.0412072, -0.16269", \
            "-0.00236436, -0.00458343, -0.0123767, -0.0413109, -0.162716", \
            "-0.00286151, -0.00511245, -0.0128298, -0.0415402, -0.162787", \
            "-0.00308726, -0.00543984, -0.0133256, -0.0420121, -0.162993", \
            "-0.00243022, -0.00490668, -0.0130594, -0.0421476, -0.163244" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 2.7600;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 0.000132166;
    leakage_power () {
      when : "!A&!B";
      value : 7.62276e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000220906;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.20834e-05;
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
      capacitance : 0.00446537;
      rise_capacitance : 0.00446545;
      fall_capacitance : 0.00446528;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00445207;
      rise_capacitance : 0.00445205;
      fall_capacitance : 0.00445208;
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
            "0.0984983, 0.125309, 0.209364, 0.501855, 1.06677", \
            "0.111164, 0.137269, 0.22194, 0.517521, 1.08426", \
            "0.150122, 0.175616, 0.258785, 0.553996, 1.12235", \
            "0.248857, 0.285486, 0.385497, 0.681887, 1.24964", \
            "0.440815, 0.504132, 0.660894, 1.04221, 1.62253" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0726387, 0.105412, 0.214355, 0.605438, 1.36532", \
            "0.0726797, 0.105426, 0.214361, 0.605445, 1.36532", \
            "0.0753912, 0.106204, 0.214374, 0.605445, 1.36532", \
            "0.115568, 0.14575, 0.238421, 0.60617, 1.36532", \
            "0.21442, 0.252199, 0.359892, 0.69267, 1.38445" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.023217, 0.0282819, 0.0435965, 0.0948799, 0.192491", \
            "0.0392478, 0.044239, 0.0592468, 0.110567, 0.208211", \
            "0.0630897, 0.0722529, 0.0954697, 0.150829, 0.248514", \
            "0.0923037, 0.110309, 0.156525, 0.261725, 0.389312", \
            "0.0856729, 0.118875, 0.205303, 0.404116, 0.642491" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0170536, 0.0225702, 0.0407262, 0.106175, 0.234103", \
            "0.0190467, 0.0236277, 0.0405015, 0.106152, 0.234105", \
            "0.0343535, 0.0406889, 0.0570681, 0.110106, 0.234099", \
            "0.0723857, 0.0844474, 0.113848, 0.180636, 0.27413", \
            "0.146997, 0.170437, 0.226113, 0.343797, 0.484819" \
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
            "0.017182, 0.0198575, 0.0282819, 0.0576594, 0.114426", \
            "0.0164756, 0.0190785, 0.027571, 0.0572729, 0.114229", \
            "0.0161939, 0.0187274, 0.0270671, 0.0567342, 0.11386", \
            "0.0159973, 0.0184904, 0.0267341, 0.056188, 0.11324", \
            "0.0166173, 0.0189836, 0.0269966, 0.056135, 0.112935" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "-0.000184452, -0.00260453, -0.0106935, -0.0398464, -0.0965446", \
            "-0.000645177, -0.00301243, -0.0110184, -0.0401042, -0.0967803", \
            "-0.00113676, -0.00346684, -0.0113681, -0.0403072, -0.0969157", \
            "-0.00137802, -0.00377097, -0.0117372, -0.0405969, -0.0970953", \
            "-0.000324425, -0.00284521, -0.0111255, -0.0404317, -0.0970834" \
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
            "0.0774484, 0.104822, 0.189488, 0.482321, 1.04734", \
            "0.0867634, 0.113217, 0.198607, 0.49499, 1.06207", \
            "0.129138, 0.154036, 0.237299, 0.533156, 1.10204", \
            "0.240595, 0.283986, 0.390062, 0.683188, 1.25055", \
            "0.449919, 0.523697, 0.708529, 1.12294, 1.69316" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0725941, 0.105401, 0.214355, 0.605438, 1.36532", \
            "0.0723994, 0.105356, 0.214359, 0.605445, 1.36532", \
            "0.0783091, 0.10705, 0.214304, 0.605445, 1.36532", \
            "0.129845, 0.16371, 0.248907, 0.605342, 1.36532", \
            "0.219785, 0.275205, 0.409641, 0.725298, 1.38195" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.01969, 0.024275, 0.0385889, 0.0887553, 0.18586", \
            "0.0336405, 0.0396053, 0.0545422, 0.105034, 0.202251", \
            "0.0491764, 0.0606803, 0.0874925, 0.145315, 0.242692", \
            "0.0588928, 0.0822689, 0.137154, 0.251104, 0.382675", \
            "0.0170403, 0.0609245, 0.164548, 0.381391, 0.628714" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "0.0110804, 0.0166428, 0.0350707, 0.101066, 0.229239", \
            "0.0154814, 0.0195175, 0.035557, 0.101069, 0.229242", \
            "0.0301348, 0.0368735, 0.0539412, 0.105957, 0.229241", \
            "0.0679172, 0.0808703, 0.111076, 0.178219, 0.271155", \
            "0.142876, 0.167813, 0.224656, 0.342128, 0.482755" \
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
            "0.0139037, 0.0166373, 0.0251232, 0.0545341, 0.11131", \
            "0.0131071, 0.0157482, 0.024316, 0.0541007, 0.111091", \
            "0.0128818, 0.0154055, 0.0237635, 0.0535003, 0.11068", \
            "0.0131447, 0.0155591, 0.0236673, 0.0530066, 0.110045", \
            "0.0145476, 0.0168507, 0.024693, 0.0534887, 0.110041" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.06");
          values ( \
            "-0.00256677, -0.00483178, -0.0127769, -0.0418568, -0.0985357", \
            "-0.0030893, -0.00523019, -0.0129069, -0.0417687, -0.0983745", \
            "-0.00361336, -0.00579558, -0.0133678, -0.0419522, -0.0984257", \
            "-0.00372062, -0.00609213, -0.0139342, -0.042451, -0.0987102", \
            "-0.00243145, -0.00500642, -0.0133385, -0.042539, -0.0989595" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 4.1400;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.000392202;
    leakage_power () {
      when : "!A";
      value : 0.000476742;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000307662;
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
      capacitance : 0.00944073;
      rise_capacitance : 0.00949277;
      fall_capacitance : 0.0093887;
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
            "0.291536, 0.324118, 0.423263, 0.776992, 1.393", \
            "0.271355, 0.308595, 0.421677, 0.792478, 1.41468", \
            "0.299589, 0.334868, 0.448007, 0.829831, 1.461", \
            "0.510476, 0.545411, 0.656184, 1.03625, 1.67374", \
            "1.14264, 1.18928, 1.31551, 1.70348, 2.34044" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.160143, 0.193017, 0.302739, 0.698717, 1.38141", \
            "0.16189, 0.194755, 0.304463, 0.700127, 1.38238", \
            "0.163364, 0.196125, 0.305639, 0.701122, 1.38328", \
            "0.164396, 0.197212, 0.306635, 0.701939, 1.384", \
            "0.201624, 0.225943, 0.316239, 0.702492, 1.3845" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.0955952, 0.104114, 0.132232, 0.23505, 0.414115", \
            "0.112972, 0.122305, 0.151864, 0.256, 0.435574", \
            "0.172748, 0.183246, 0.215109, 0.321505, 0.501858", \
            "0.37963, 0.395451, 0.436333, 0.552298, 0.736512", \
            "0.894381, 0.922746, 0.998662, 1.17863, 1.3898" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.0497922, 0.0590693, 0.0902077, 0.203623, 0.400108", \
            "0.05071, 0.0600653, 0.0913835, 0.204892, 0.401268", \
            "0.0511854, 0.0605653, 0.0919439, 0.205551, 0.401947", \
            "0.0600701, 0.0675117, 0.0943444, 0.205907, 0.402299", \
            "0.0793501, 0.0904952, 0.124711, 0.228038, 0.404912" \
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
            "0.0511529, 0.0549368, 0.0662474, 0.10715, 0.178951", \
            "0.0439788, 0.0485407, 0.0620914, 0.105588, 0.17829", \
            "0.040353, 0.0446482, 0.0583057, 0.103604, 0.17767", \
            "0.0469322, 0.0512871, 0.064796, 0.110087, 0.185204", \
            "0.0725111, 0.0779814, 0.0938167, 0.141042, 0.216421" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.056");
          values ( \
            "0.0232279, 0.0217638, 0.0170819, 0.00194806, -0.0229", \
            "0.0230537, 0.0219714, 0.0178832, 0.00313, -0.0215973", \
            "0.0330118, 0.03257, 0.0296846, 0.0159393, -0.00854345", \
            "0.0681398, 0.0698975, 0.0716514, 0.0631865, 0.0406713", \
            "0.153054, 0.157859, 0.168698, 0.181068, 0.172242" \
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
      value : 0.000449581;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 216065;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 591440;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 0.00135771;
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
      capacitance : 0.00427861;
      rise_capacitance : 0.00427861;
      fall_capacitance : 0.0042786;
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
