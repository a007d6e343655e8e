/* SWALT standard cells, corner ss_025C_0v40: SKY130 ss models, 25 C, 0.4 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
 * Limits of this low-supply corner (the spec's [limits] hold at the block corners only), from what the
 *   cells can drive here. The unit inverter swalt_inv_1 drives 3.25e-10 A here (mean of pull-down and
 *   pull-up, output held at the far rail) against 0.000227 A at tt_025C_1v80: the time it takes to
 *   swing a load, C x VDD / I, is 1.55e+05 times as long (characterisation/timescale.py). Every time of the
 *   characterisation (slew indices, edge holds, time step) is the block corners' times x the time scale
 *   200000, the first 1-2-5 step at or above that ratio, and so is default_max_transition:
 *   1.5 ns x 200000 = 300000 ns. In that time the cells
 *   drive what they drive at the block corners in 1.5 ns, so default_max_capacitance stays
 *   0.1 pF and default_max_fanout 8; an output pin whose slowest transition
 *   would pass max_transition first has its own, lower, max_capacitance.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance (0.005, 0.02, 0.07, 0.25, 1 of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads 0.05 and 0.1 pF, cut to 2 digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at input slew
 *   30000 ns and the pin's smallest load: along the pin's first arc; for a cell that does
 *   not switch, with the other inputs at 0 and the output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus 2.4e+06 ns (swalt_edge_hold_ns), after which the output is within
 *   0.1 % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_ss_025C_0v40) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : 2.4e+06;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.4;
  operating_conditions (ss_025C_0v40) {
    process : 1;
    temperature : 25;
    voltage : 0.4;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_025C_0v40;
  voltage_map (VPWR, 0.4);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.4);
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
  default_max_transition : 300000;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2000, 10000, 30000, 100000, 300000");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2000, 10000, 30000, 100000, 300000");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 1.49394e-06;
    leakage_power () {
      when : "!A";
      value : 1.94151e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 1.04637e-06;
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
      capacitance : 0.00289024;
      rise_capacitance : 0.00289018;
      fall_capacitance : 0.0028903;
      max_transition : 300000;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5638.59, 7561.99, 13879.2, 36478.4, 130531", \
            "10892.3, 12824.4, 19177.3, 41826.9, 135910", \
            "24217.5, 26216.5, 32559, 55231.6, 149357", \
            "61560.5, 67714.8, 79172.4, 102328, 196482", \
            "135770, 153482, 186569, 235094, 331246" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4350.82, 6773.47, 14930.7, 44298.5, 166650", \
            "4344.64, 6773.84, 14931.7, 44297.5, 166650", \
            "5840.59, 7433.44, 14932.4, 44298.6, 166650", \
            "19067.1, 20023.6, 22007.3, 44448, 166650", \
            "56340.1, 59106.4, 62957.4, 68325.9, 166650" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2951.81, 3651.11, 5956, 14224.5, 48653.1", \
            "8431.67, 9139.78, 11454, 19733, 54166.6", \
            "20372.1, 22079.8, 25221.5, 33509.6, 67952", \
            "50171.4, 55992.7, 66601, 81673.2, 116221", \
            "103739, 120882, 152524, 197694, 254156" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1636.16, 2558.55, 5640.25, 16739.7, 62973.9", \
            "1907.45, 2638.9, 5641.43, 16741.1, 62973.2", \
            "5332.47, 5613.53, 6808, 16740.6, 62973.3", \
            "18716.2, 19388.8, 20312.9, 22550.5, 62973.5", \
            "56341.6, 58678.5, 61434.8, 63489.9, 75459.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000480189, 0.000601825, 0.00100568, 0.00244644, 0.00844703", \
            "0.000469642, 0.000592388, 0.000998945, 0.00244326, 0.00844593", \
            "0.000462764, 0.000585327, 0.000991782, 0.00243782, 0.00844348", \
            "0.000458752, 0.000580487, 0.000985025, 0.00243057, 0.0084386", \
            "0.00046518, 0.000584443, 0.000984428, 0.00242649, 0.00843252" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-6.98638e-05, -0.000188324, -0.000586742, -0.00202589, -0.00802566", \
            "-7.8196e-05, -0.000195035, -0.000590577, -0.00202735, -0.00802607", \
            "-8.47328e-05, -0.000201722, -0.000596292, -0.00203038, -0.00802709", \
            "-8.85564e-05, -0.000206781, -0.000602675, -0.00203632, -0.00802991", \
            "-8.12532e-05, -0.000202148, -0.000602469, -0.00204023, -0.00803442" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 3.97542e-06;
    leakage_power () {
      when : "!A";
      value : 3.52219e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 4.42864e-06;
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
      capacitance : 0.00337554;
      rise_capacitance : 0.00337578;
      fall_capacitance : 0.0033753;
      max_transition : 300000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "13533.8, 14576, 17880.5, 29337.4, 76382.7", \
            "19012.9, 20050.2, 23337.9, 34776.4, 81887.6", \
            "32704.2, 33729.7, 36999.8, 48431.4, 95571.9", \
            "78599.4, 79646.4, 82901.4, 94248.4, 141365", \
            "179415, 181106, 185318, 197143, 243776" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4084.61, 5288.33, 9347.1, 24023.4, 85193.7", \
            "4082.98, 5288.24, 9347.07, 24022.1, 85193.5", \
            "4083.19, 5289.49, 9347.45, 24022.9, 85193.4", \
            "4610.54, 5685.1, 9502.72, 24030.5, 85193.6", \
            "9904.7, 10617.9, 13404.4, 26116.5, 85618.6" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "23949.2, 24646.2, 26387.5, 31071.8, 48521.5", \
            "29177.1, 29872.3, 31612.3, 36298.3, 53764.2", \
            "42504.3, 43197.6, 44929.2, 49608.8, 67088.3", \
            "89520.8, 90210.9, 91948.3, 96632.7, 114124", \
            "208713, 210205, 213391, 219594, 237485" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4034.11, 4435.22, 5762.9, 10909.2, 33806.6", \
            "4031.85, 4432.37, 5767.83, 10909.4, 33806.6", \
            "4037.29, 4440.86, 5783.61, 10910.8, 33806.1", \
            "4100.41, 4491.03, 5822.79, 10921.1, 33806.6", \
            "10020.9, 10197.8, 10816.1, 14283.3, 34806.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000906006, 0.00103335, 0.00144781, 0.0029053, 0.00890469", \
            "0.000898089, 0.00102482, 0.00143692, 0.00289184, 0.00890048", \
            "0.0008789, 0.00100413, 0.00141414, 0.00286844, 0.00888126", \
            "0.000848476, 0.000973514, 0.00138358, 0.00283891, 0.00885461", \
            "0.000831563, 0.000955947, 0.00136495, 0.00281994, 0.008836" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00136508, 0.00125275, 0.000867645, -0.000556821, -0.00655937", \
            "0.00135315, 0.00124077, 0.000855124, -0.000568594, -0.00656503", \
            "0.00134102, 0.00122765, 0.000839426, -0.00058678, -0.00657765", \
            "0.00131777, 0.00120281, 0.000812741, -0.000613543, -0.00659953", \
            "0.00130135, 0.00118543, 0.000794208, -0.000632049, -0.00661594" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 1.65533e-06;
    leakage_power () {
      when : "!A&!B";
      value : 1.06471e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.94149e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 2.03448e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 1.58063e-06;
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
      capacitance : 0.00300355;
      rise_capacitance : 0.00300343;
      fall_capacitance : 0.00300367;
      max_transition : 300000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00286867;
      rise_capacitance : 0.00287792;
      fall_capacitance : 0.00285943;
      max_transition : 300000;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6587, 8504.86, 14816.2, 37414.9, 131467", \
            "11819.4, 13752.4, 20111.6, 42767.8, 136852", \
            "25196.1, 27119, 33471, 56164, 150299", \
            "64693.2, 69892.7, 80281, 103231, 197412", \
            "144638, 159664, 189700, 236270, 332151" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5434.88, 7864.04, 16020.4, 45387.9, 167739", \
            "5426.1, 7864.77, 16021.5, 45387.6, 167739", \
            "6442.51, 8268.09, 16022, 45388.1, 167738", \
            "19439.1, 20219.3, 22376, 45487.3, 167739", \
            "57670.9, 59782.6, 63131.3, 68594.6, 167739" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5659.06, 7250.46, 12515.6, 31416.1, 110120", \
            "10519.6, 12124.7, 17422.1, 36350.6, 115068", \
            "22569, 24485.1, 29773.9, 48709.9, 127444", \
            "54490, 59833.8, 70969.1, 92181.5, 170823", \
            "113892, 128784, 158918, 207792, 295119" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4445.97, 6432.84, 13090.2, 37064.6, 136944", \
            "4441.21, 6432.61, 13090.8, 37065, 136944", \
            "6625.88, 7763.41, 13262.2, 37064.7, 136944", \
            "20081.8, 21183.6, 23879.1, 38976.8, 136944", \
            "58368.9, 60715.6, 64964.6, 73582.5, 139942" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000530751, 0.000652372, 0.0010556, 0.00249659, 0.00849716", \
            "0.000518903, 0.000641885, 0.00104857, 0.00249369, 0.00849645", \
            "0.000510745, 0.000633231, 0.00103984, 0.00248768, 0.00849408", \
            "0.000505349, 0.000626934, 0.00103156, 0.00247843, 0.00848839", \
            "0.000510033, 0.000629602, 0.00103017, 0.00247301, 0.00848065" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-3.81987e-06, -0.000122973, -0.000521678, -0.00196087, -0.00796063", \
            "-1.20635e-05, -0.000129554, -0.000525555, -0.0019624, -0.00796107", \
            "-1.9466e-05, -0.000136709, -0.000531518, -0.0019656, -0.00796215", \
            "-2.43645e-05, -0.000142647, -0.000538549, -0.00197196, -0.00796518", \
            "-1.88468e-05, -0.00013933, -0.000539154, -0.00197643, -0.00797012" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7392.86, 9350.04, 15760.1, 38527.1, 132785", \
            "12675.8, 14647.4, 21085.8, 43885.6, 138162", \
            "26078.5, 28037.6, 34482.6, 57311.7, 151620", \
            "67882.1, 72233.1, 81541.3, 104417, 198761", \
            "155310, 167588, 193995, 237923, 333539" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6001.52, 8471.42, 16711.1, 46225.4, 168799", \
            "6003.29, 8471.32, 16711.1, 46225.4, 168799", \
            "6462.91, 8603.46, 16710.2, 46225.6, 168799", \
            "17497.6, 18728.6, 21911.8, 46262.9, 168799", \
            "52006.2, 55307.5, 60545.3, 67912.4, 168800" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6530.32, 8106.75, 13359.1, 32251.1, 110952", \
            "12004.6, 13589.5, 18854.5, 37758.2, 116465", \
            "25165.6, 26760.7, 32040.2, 50962.2, 129681", \
            "62990.2, 67019.2, 76179.6, 96266.1, 175068", \
            "136859, 148754, 174510, 218902, 304226" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4443.51, 6432.4, 13090.9, 37064.4, 136944", \
            "4443.69, 6432.14, 13090.4, 37064.6, 136944", \
            "4896.88, 6640.64, 13090.5, 37064.2, 136944", \
            "13107.3, 15067, 19255.8, 37702.1, 136944", \
            "39784.2, 44240.6, 52154.1, 64371.8, 138016" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00068691, 0.000806891, 0.0012088, 0.00264835, 0.008648", \
            "0.000678952, 0.000799959, 0.00120396, 0.00264585, 0.00864682", \
            "0.000672677, 0.000793287, 0.00119784, 0.00264191, 0.00864511", \
            "0.000667061, 0.000787768, 0.00119121, 0.00263551, 0.00864143", \
            "0.000670094, 0.000789856, 0.00119044, 0.00263187, 0.00863663" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-9.13866e-06, -0.000128976, -0.000528497, -0.00196815, -0.00796809", \
            "-1.23394e-05, -0.000131571, -0.000530055, -0.00196878, -0.00796827", \
            "-1.56705e-05, -0.000134694, -0.000532612, -0.00197018, -0.00796878", \
            "-1.89333e-05, -0.000138018, -0.000536091, -0.00197308, -0.00797019", \
            "-2.04827e-05, -0.000139768, -0.000538333, -0.00197602, -0.00797276" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 1.54493e-06;
    leakage_power () {
      when : "!A&!B";
      value : 3.38225e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.0481e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.09766e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 6.51688e-07;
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
      capacitance : 0.00305026;
      rise_capacitance : 0.00305017;
      fall_capacitance : 0.00305035;
      max_transition : 300000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00303433;
      rise_capacitance : 0.00303415;
      fall_capacitance : 0.0030345;
      max_transition : 300000;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.089;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "13520.7, 17022.8, 28600.1, 70091.4, 242799", \
            "18661.8, 22185, 33822, 75402.6, 248168", \
            "31523.1, 35043.1, 46680.6, 88305.4, 261151", \
            "73509.1, 78257.1, 90471.9, 132144, 305070", \
            "163178, 175689, 203596, 256876, 430107" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10488.4, 14806.4, 29224.2, 81130.6, 297401", \
            "10491.8, 14806.3, 29224.7, 81130.2, 297401", \
            "10492, 14806, 29224.6, 81130.3, 297401", \
            "16356.9, 19172.7, 30513.7, 81130.5, 297401", \
            "45104.6, 49628.3, 59456.9, 90432.5, 297401" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "3386.14, 4024.03, 6107.79, 13521.8, 44231.1", \
            "8885.04, 9520.03, 11609.2, 19030.9, 49744", \
            "21663.8, 22856.1, 25395.3, 32809.5, 63529.8", \
            "55024.2, 58965.2, 67330.3, 80891.8, 111799", \
            "119032, 130508, 155160, 195530, 249743" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "2136.64, 2956.69, 5713.8, 15620.6, 56817.1", \
            "2208.07, 2958.81, 5711.21, 15621.7, 56816.8", \
            "5047.54, 5337.03, 6689.34, 15618.3, 56816.8", \
            "17363, 18213.2, 19532.1, 21774.5, 56817.1", \
            "52767.2, 55319.9, 59121.4, 62439.9, 71703.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "0.00058915, 0.000697135, 0.00105496, 0.00233794, 0.00767809", \
            "0.000580889, 0.000689522, 0.00104933, 0.00233523, 0.00767722", \
            "0.000574821, 0.000683402, 0.00104327, 0.00233062, 0.00767521", \
            "0.000568633, 0.000677212, 0.00103676, 0.00232392, 0.00767047", \
            "0.000566065, 0.000674132, 0.00103288, 0.00231875, 0.00766474" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "4.24978e-05, -6.4055e-05, -0.000419368, -0.00170054, -0.00704055", \
            "3.64428e-05, -6.89777e-05, -0.000422465, -0.00170197, -0.00704117", \
            "2.95917e-05, -7.54307e-05, -0.000427533, -0.00170463, -0.00704211", \
            "2.41025e-05, -8.14775e-05, -0.000434287, -0.00171018, -0.00704459", \
            "2.8288e-05, -7.87979e-05, -0.000434658, -0.00171415, -0.0070487" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "11659.4, 15174.2, 26767.5, 68269.8, 240984", \
            "16246.9, 19784.6, 31447.9, 73056.2, 245839", \
            "28288.5, 31806.3, 43453.5, 85104.6, 257979", \
            "67129, 72913.5, 86162, 127672, 300564", \
            "146544, 161384, 193188, 250248, 422637" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10488.8, 14806.4, 29224.1, 81130.6, 297401", \
            "10491.4, 14806.4, 29224.8, 81130, 297401", \
            "10768.1, 14824.9, 29224.9, 81130.5, 297401", \
            "22203.7, 24074.5, 32628, 81130.6, 297401", \
            "60266.7, 63465.1, 70555.6, 95261.6, 297401" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "3217.91, 3838.45, 5889.18, 13248.1, 43889.4", \
            "8701.44, 9327.42, 11389.5, 18758.3, 49404.3", \
            "21102.9, 22439, 25156.7, 32535.8, 63190.3", \
            "52640.1, 57197.1, 66373.4, 80530.6, 111459", \
            "110951, 124421, 151814, 194251, 249387" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "1996.73, 2813.99, 5556.74, 15436.7, 56581.8", \
            "2164.7, 2862.93, 5556.81, 15435.3, 56582", \
            "5473.09, 5663.57, 6751.96, 15437.1, 56582.6", \
            "19093, 19565.6, 20314.8, 21978.2, 56582.4", \
            "57698.2, 59282.3, 61502.8, 63411.1, 71798.1" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "0.000573435, 0.000681753, 0.00103999, 0.00232325, 0.00766353", \
            "0.00056361, 0.000672657, 0.00103323, 0.0023199, 0.00766238", \
            "0.000556903, 0.000665724, 0.00102623, 0.00231458, 0.0076601", \
            "0.000552054, 0.000660209, 0.00101956, 0.00230713, 0.00765473", \
            "0.000557263, 0.000663616, 0.0010196, 0.00230318, 0.00764858" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "-5.89442e-05, -0.00016485, -0.000519697, -0.00180048, -0.00714028", \
            "-6.65414e-05, -0.000170821, -0.000523014, -0.00180159, -0.00714037", \
            "-7.39244e-05, -0.00017809, -0.000528902, -0.00180457, -0.00714132", \
            "-7.87003e-05, -0.000184012, -0.000536153, -0.00181098, -0.00714421", \
            "-7.27238e-05, -0.000180116, -0.00053627, -0.00181558, -0.00714914" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at ss_025C_0v40: stuck: window wider than the supply, 0.528 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.418 V, down -0.11 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, 0.528 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.418 V, down -0.11 V)";
    cell_leakage_power : 0.0638214;
    leakage_power () {
      when : "!A&!X";
      value : 1.11932e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 0.0684522;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 6.68353e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 0.186815;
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
      capacitance : 0.00300754;
      rise_capacitance : 0.0030074;
      fall_capacitance : 0.00300768;
      max_transition : 300000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
    }
  }
  cell (swalt_tist_k1) {
    /* does not switch at ss_025C_0v40: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.398 V at 0.4 V; A thresholds: up 0.364 V, down -0.034 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.398 V at 0.4 V; A thresholds: up 0.364 V, down -0.034 V)";
    cell_leakage_power : 0.0225811;
    leakage_power () {
      when : "!A&!X";
      value : 4.42865e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 0.0677354;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 3.52218e-06;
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
      capacitance : 0.00283058;
      rise_capacitance : 0.0029095;
      fall_capacitance : 0.00275165;
      max_transition : 300000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
    }
  }
  cell (swalt_tist_k1o5) {
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
    cell_leakage_power : 8.9383e-06;
    leakage_power () {
      when : "!A";
      value : 1.11932e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 6.68344e-06;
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
      capacitance : 0.0145222;
      rise_capacitance : 0.0145247;
      fall_capacitance : 0.0145197;
      max_transition : 300000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "19242.6, 20753.1, 26570.6, 48741.2, 143069", \
            "23926.7, 25616.9, 31691.1, 54285.8, 148997", \
            "37843.7, 39563.7, 45653, 68315.8, 163340", \
            "85178.5, 86383, 91526, 113336, 208143", \
            "207312, 207567, 210569, 230060, 324912" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "12471.8, 14923.1, 23084.5, 52484.6, 174982", \
            "12473.8, 14922.8, 23084.5, 52483.9, 174982", \
            "12474.8, 14923.3, 23084.5, 52484, 174982", \
            "12454.1, 14896.9, 23064.1, 52484, 174982", \
            "12830.1, 15267.8, 23388.7, 52570.5, 174962" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "102364, 86629.6, 44251.9, 36263.5, 72931.5", \
            "110692, 101462, 63041.4, 44656.8, 79199.4", \
            "121212, 112452, 79995.5, 61793.3, 95093.9", \
            "161733, 152655, 128335, 116442, 150001", \
            "299288, 292876, 279616, 274553, 307746" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5318.23, 6237.42, 9309.9, 20460.1, 67024.8", \
            "5311.36, 6228.63, 9304.8, 20457.4, 67025.1", \
            "5311.69, 6228.71, 9304.21, 20457.6, 67025.4", \
            "5312.52, 6228.48, 9308.09, 20457.6, 67025.5", \
            "5313.76, 6228.23, 9303, 20455.4, 67025.7" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00251933, 0.00231905, 0.00235789, 0.00375485, 0.0107651", \
            "0.00213555, 0.00207437, 0.00227625, 0.00379561, 0.0108617", \
            "0.00250512, 0.00247353, 0.00269144, 0.00420981, 0.0113025", \
            "0.00445079, 0.00431438, 0.00433381, 0.00566553, 0.0126887", \
            "0.00858916, 0.00836226, 0.00812388, 0.00912301, 0.0160357" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0293031, 0.0241758, 0.0105634, 0.00450879, -0.000629329", \
            "0.0302091, 0.0270293, 0.0144744, 0.00537903, -0.000368031", \
            "0.0293555, 0.0263335, 0.0155624, 0.00650455, 0.000395198", \
            "0.0275505, 0.0244725, 0.0161822, 0.00895038, 0.00289753", \
            "0.0290366, 0.0267936, 0.0217961, 0.016477, 0.0102711" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 4.40524e-06;
    leakage_power () {
      when : "!A";
      value : 4.12412e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 4.68636e-06;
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
      capacitance : 0.00659114;
      rise_capacitance : 0.00662215;
      fall_capacitance : 0.00656012;
      max_transition : 300000;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.084;
      max_transition : 300000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "39053.4, 42513.7, 54764.7, 100846, 295501", \
            "43413.6, 47139.8, 59830.3, 106318, 301185", \
            "55463.2, 59370.9, 72447, 119472, 314746", \
            "103918, 107909, 121158, 168536, 364426", \
            "246675, 251303, 265598, 314200, 510959" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "23534.1, 27655.5, 41416.8, 91103.3, 298571", \
            "23590.3, 27712.1, 41477.7, 91168.8, 298630", \
            "23627, 27752.1, 41519, 91213.4, 298672", \
            "23665.8, 27790.4, 41565.8, 91261.7, 298718", \
            "27164.4, 30198.6, 41994.7, 91303.8, 298759" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "15841.1, 17346.7, 22474.3, 41275.5, 120130", \
            "21164.8, 22721.1, 27932.8, 46809.6, 125703", \
            "34849.8, 36456.6, 41770.4, 60766.3, 139732", \
            "85236.9, 86996.4, 92635.8, 112045, 191298", \
            "218121, 222585, 234009, 258540, 339816" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "9791.69, 11480.5, 17138.1, 37542.8, 122700", \
            "9791.73, 11485.4, 17141.5, 37550.9, 122710", \
            "9792.76, 11486.9, 17145, 37555.2, 122718", \
            "10215.4, 11687, 17140.9, 37558.8, 122724", \
            "21842.4, 23006.4, 26170.9, 39105.6, 122730" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.00198665, 0.00210006, 0.00251873, 0.00413978, 0.0110382", \
            "0.00192439, 0.00205121, 0.00249134, 0.00413074, 0.0110381", \
            "0.00184579, 0.00198217, 0.00244205, 0.00410739, 0.0110332", \
            "0.00191233, 0.00205335, 0.00252261, 0.00420548, 0.0111597", \
            "0.00234437, 0.00251286, 0.00304087, 0.0047911, 0.0117901" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.000800223, 0.000724414, 0.000488052, -0.000313851, -0.00358729", \
            "0.000773315, 0.000703427, 0.000476524, -0.000317353, -0.00358708", \
            "0.000759131, 0.000695463, 0.000480838, -0.000299481, -0.00356156", \
            "0.00105263, 0.00100956, 0.000837344, 0.000108714, -0.00311929", \
            "0.00166267, 0.00168352, 0.00168069, 0.00128168, -0.00167455" \
          );
        }
      }
    }
  }
  cell (swalt_tap) {
    /* well tie to VPWR, substrate tie to VGND; no devices */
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
