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
      capacitance : 0.00289019;
      rise_capacitance : 0.00289007;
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
            "5635.46, 7561.37, 13879.3, 36478.5, 130531", \
            "10894.7, 12827.3, 19177.3, 41827, 135910", \
            "24217.6, 26216.7, 32559.2, 55231.8, 149357", \
            "61561.1, 67715.2, 79172.7, 102329, 196483", \
            "135773, 153485, 186571, 235095, 331247" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4343.07, 6773.65, 14931.9, 44297.9, 166650", \
            "4332.52, 6774.2, 14931.5, 44298.5, 166650", \
            "5840.41, 7433.33, 14932.3, 44298.6, 166650", \
            "19066.2, 20022.9, 22006.9, 44448.2, 166650", \
            "56335.2, 59102.2, 62954.3, 68324.4, 166650" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2950.46, 3652.01, 5955.95, 14224.5, 48653.1", \
            "8431.67, 9139.78, 11454, 19733, 54166.7", \
            "20372.3, 22080, 25221.6, 33509.7, 67952.1", \
            "50172, 55993.1, 66601.2, 81673.4, 116221", \
            "103742, 120884, 152525, 197694, 254156" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1636.53, 2558.35, 5640.79, 16739.4, 62973.7", \
            "1907.46, 2638.9, 5641.43, 16741.1, 62973.1", \
            "5332.08, 5613.22, 6807.35, 16740.5, 62973.4", \
            "18715.3, 19388.1, 20312.4, 22550.2, 62973.4", \
            "56336.8, 58674.5, 61431.9, 63488.4, 75458.8" \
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
            "0.00047948, 0.000601459, 0.00100535, 0.00244607, 0.00844669", \
            "0.000469211, 0.000591991, 0.000998493, 0.00244285, 0.00844555", \
            "0.000462379, 0.000584942, 0.000991396, 0.00243741, 0.00844314", \
            "0.000458354, 0.000580091, 0.000984635, 0.00243018, 0.00843823", \
            "0.000464736, 0.000584004, 0.000983996, 0.0024261, 0.00843215" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-7.02383e-05, -0.00018871, -0.000587122, -0.00202627, -0.00802604", \
            "-7.85813e-05, -0.000195419, -0.00059096, -0.00202773, -0.00802645", \
            "-8.51147e-05, -0.000202105, -0.000596675, -0.00203077, -0.00802747", \
            "-8.89558e-05, -0.000207179, -0.000603068, -0.00203672, -0.0080303", \
            "-8.16947e-05, -0.000202585, -0.000602896, -0.00204065, -0.00803482" \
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
      capacitance : 0.00337552;
      rise_capacitance : 0.00337578;
      fall_capacitance : 0.00337527;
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
            "13534.9, 14577.5, 17881.5, 29338.2, 76383.4", \
            "19012.9, 20050.2, 23337.9, 34776.4, 81887.6", \
            "32704.2, 33729.7, 36999.9, 48431.4, 95572", \
            "78599.6, 79646.6, 82901.6, 94248.6, 141365", \
            "179416, 181108, 185319, 197144, 243777" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4082.13, 5288.13, 9347.07, 24021.6, 85193.5", \
            "4082.95, 5288.24, 9347.06, 24022, 85193.5", \
            "4083.19, 5289.48, 9347.44, 24022.9, 85193.4", \
            "4610.49, 5685.07, 9502.69, 24030.4, 85193.5", \
            "9903.45, 10618.5, 13405.1, 26116.4, 85618.7" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "23950.6, 24647.8, 26387.8, 31072, 48521.6", \
            "29177.2, 29872.4, 31612.5, 36298.4, 53764.3", \
            "42502.2, 43195.7, 44928.7, 49608.5, 67088", \
            "89521.1, 90211.1, 91948.6, 96632.9, 114125", \
            "208714, 210207, 213392, 219596, 237486" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4034.69, 4435.71, 5771.88, 10908.3, 33806.9", \
            "4031.63, 4432.16, 5768.18, 10909.4, 33806.3", \
            "4037.04, 4440.3, 5770.82, 10911.9, 33805.5", \
            "4100.38, 4491.01, 5822.76, 10921, 33806.3", \
            "10020.4, 10197.3, 10815.7, 14283, 34805.7" \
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
            "0.000904716, 0.0010322, 0.00144665, 0.00290409, 0.00890359", \
            "0.000896828, 0.00102355, 0.00143565, 0.0028906, 0.00889926", \
            "0.000877632, 0.00100286, 0.00141286, 0.00286715, 0.00888004", \
            "0.000847164, 0.0009722, 0.00138226, 0.00283762, 0.00885331", \
            "0.000830165, 0.00095451, 0.00136354, 0.00281854, 0.00883467" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00136384, 0.00125152, 0.000866417, -0.000558039, -0.00656059", \
            "0.00135191, 0.00123954, 0.000853893, -0.000569806, -0.00656625", \
            "0.00133979, 0.00122642, 0.000838173, -0.000588019, -0.00657889", \
            "0.00131647, 0.00120152, 0.000811457, -0.000614813, -0.0066008", \
            "0.00129991, 0.00118401, 0.000792786, -0.000633455, -0.00661734" \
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
      rise_capacitance : 0.00300345;
      fall_capacitance : 0.00300365;
      max_transition : 300000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00286971;
      rise_capacitance : 0.00287985;
      fall_capacitance : 0.00285958;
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
            "6584.38, 8501.88, 14816.2, 37414.9, 131468", \
            "11819.4, 13752.4, 20111.6, 42767.9, 136852", \
            "25196.2, 27119.2, 33471.2, 56164.3, 150300", \
            "64694.3, 69893.6, 80281.6, 103232, 197413", \
            "144645, 159670, 189704, 236272, 332153" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5423.58, 7864.7, 16020.9, 45388.1, 167739", \
            "5426.1, 7864.78, 16021.5, 45387.7, 167739", \
            "6442.32, 8268.97, 16022.1, 45388.1, 167739", \
            "19437.6, 20218, 22375.2, 45487.3, 167739", \
            "57661.9, 59774.8, 63125.6, 68591.7, 167739" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5659.07, 7250.47, 12515.6, 31416.2, 110121", \
            "10519.7, 12125.1, 17422.1, 36350.6, 115068", \
            "22569.2, 24485.6, 29774.2, 48710.2, 127444", \
            "54490.5, 59834.2, 70969.4, 92181.7, 170823", \
            "113894, 128786, 158920, 207792, 295120" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4445.95, 6432.83, 13090.2, 37064.7, 136944", \
            "4441.19, 6432.63, 13090.6, 37065.3, 136944", \
            "6626.1, 7763.47, 13262.5, 37064.2, 136944", \
            "20081, 21183, 23878.6, 38976.5, 136944", \
            "58364.3, 60711.6, 64961.8, 73580.9, 139941" \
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
            "0.000530331, 0.000651987, 0.0010553, 0.00249622, 0.00849684", \
            "0.000518521, 0.000641499, 0.00104818, 0.00249331, 0.00849609", \
            "0.00051035, 0.000632843, 0.00103948, 0.00248729, 0.00849374", \
            "0.000504942, 0.00062653, 0.00103116, 0.00247805, 0.00848802", \
            "0.00050956, 0.000629134, 0.00102972, 0.00247258, 0.00848023" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-4.58523e-06, -0.000123739, -0.000522437, -0.00196163, -0.00796136", \
            "-1.28233e-05, -0.000130317, -0.000526305, -0.00196315, -0.0079618", \
            "-2.02329e-05, -0.000137476, -0.000532278, -0.00196636, -0.00796288", \
            "-2.51497e-05, -0.000143432, -0.000539323, -0.00197273, -0.00796592", \
            "-1.96916e-05, -0.000140169, -0.000539975, -0.00197723, -0.00797088" \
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
            "7393.16, 9350.4, 15760.1, 38527.2, 132786", \
            "12676, 14647.5, 21085.9, 43885.7, 138162", \
            "26078.6, 28037.7, 34482.7, 57312, 151621", \
            "67883, 72233.9, 81541.9, 104418, 198762", \
            "155315, 167593, 193998, 237924, 333541" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5998.97, 8471.07, 16711.6, 46224.6, 168799", \
            "6003.27, 8471.35, 16711.5, 46225.2, 168799", \
            "6462.85, 8603.42, 16710.2, 46225.6, 168799", \
            "17496.3, 18727.5, 21911.1, 46262.8, 168799", \
            "51999, 55300.9, 60540.1, 67909.7, 168800" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6539.45, 8115.74, 13368.2, 32260.2, 110961", \
            "12014.2, 13600.2, 18864.1, 37767.8, 116475", \
            "25180.5, 26777.2, 32054.8, 50976.8, 129696", \
            "63037.7, 67056, 76202.2, 96282.5, 175085", \
            "137013, 148872, 174578, 218931, 304245" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4443.47, 6432.36, 13090.9, 37064.5, 136944", \
            "4445.59, 6432.87, 13090.2, 37064.6, 136944", \
            "4889.47, 6635.85, 13090.7, 37064.9, 136944", \
            "13063.7, 15027.5, 19229.4, 37697.6, 136944", \
            "39618.7, 44100.9, 52060.6, 64329.7, 138012" \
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
            "0.000686244, 0.000806286, 0.00120804, 0.00264774, 0.00864744", \
            "0.000678326, 0.00079934, 0.00120329, 0.00264523, 0.00864621", \
            "0.000672063, 0.000792672, 0.00119723, 0.00264129, 0.00864454", \
            "0.000666422, 0.000787131, 0.00119058, 0.00263489, 0.00864086", \
            "0.000669376, 0.000789147, 0.00118974, 0.00263119, 0.00863601" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-9.90742e-06, -0.000129744, -0.000529257, -0.00196891, -0.00796882", \
            "-1.30074e-05, -0.000132339, -0.000530816, -0.00196954, -0.007969", \
            "-1.64198e-05, -0.000135452, -0.000533373, -0.00197094, -0.00796951", \
            "-1.97201e-05, -0.00013881, -0.000536871, -0.00197385, -0.00797093", \
            "-2.13723e-05, -0.000140648, -0.000539185, -0.00197685, -0.00797354" \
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
      capacitance : 0.00305039;
      rise_capacitance : 0.0030503;
      fall_capacitance : 0.00305047;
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
            "13523, 17025.9, 28602.8, 70094.1, 242802", \
            "18665.6, 22188.2, 33825.5, 75406.2, 248172", \
            "31529, 35048.1, 46685.9, 88310.8, 261157", \
            "73519.4, 78265.5, 90478.9, 132151, 305078", \
            "163212, 175716, 203613, 256885, 430118" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10491.2, 14806.1, 29224.3, 81130.3, 297400", \
            "10486, 14807.3, 29224.8, 81130, 297400", \
            "10491, 14806.3, 29224.6, 81129.9, 297400", \
            "16347.7, 19165.5, 30511, 81130.3, 297400", \
            "45065.9, 49595, 59435.2, 90424.1, 297400" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "3386.05, 4024.01, 6107.82, 13521.9, 44231.3", \
            "8885.09, 9520.11, 11609.2, 19031, 49744.1", \
            "21663.9, 22856.2, 25395.4, 32809.6, 63530", \
            "55025.1, 58966, 67330.8, 80892.1, 111800", \
            "119037, 130513, 155163, 195531, 249744" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "2136.67, 2956.68, 5713.79, 15620.5, 56817.1", \
            "2207.99, 2958.83, 5711.2, 15621.7, 56816.8", \
            "5047.49, 5336.89, 6689.22, 15618.3, 56816.8", \
            "17361.7, 18212, 19531.3, 21774.1, 56817.1", \
            "52759.6, 55313.1, 59116.1, 62436.9, 71702.3" \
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
            "0.000588449, 0.000696379, 0.0010542, 0.00233722, 0.00767742", \
            "0.000580228, 0.000688778, 0.00104859, 0.0023345, 0.00767654", \
            "0.000574113, 0.000682681, 0.00104254, 0.00232989, 0.00767456", \
            "0.000567897, 0.000676466, 0.00103602, 0.00232319, 0.00766983", \
            "0.000565248, 0.000673319, 0.00103208, 0.00231801, 0.00766405" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "4.18542e-05, -6.47002e-05, -0.000420013, -0.00170118, -0.00704119", \
            "3.57989e-05, -6.96211e-05, -0.000423108, -0.00170261, -0.00704181", \
            "2.89402e-05, -7.60817e-05, -0.000428182, -0.00170528, -0.00704275", \
            "2.34302e-05, -8.21483e-05, -0.000434953, -0.00171084, -0.00704524", \
            "2.7537e-05, -7.95435e-05, -0.000435391, -0.00171486, -0.00704938" \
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
            "11659.3, 15174.7, 26767.7, 68270.2, 240984", \
            "16247.2, 19784.4, 31448, 73056.4, 245839", \
            "28288.7, 31806.5, 43453.8, 85104.9, 257980", \
            "67129.6, 72914, 86162.5, 127673, 300565", \
            "146547, 161386, 193190, 250249, 422639" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10487.9, 14807.5, 29224.8, 81130, 297400", \
            "10489.7, 14806.5, 29224.7, 81129.9, 297400", \
            "10768.1, 14824.8, 29224.9, 81130.4, 297400", \
            "22202.8, 24073.7, 32627.6, 81130.4, 297400", \
            "60261.9, 63460.8, 70552.4, 95260.1, 297400" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "3217.87, 3838.47, 5889.15, 13248.1, 43889.4", \
            "8701.46, 9327.44, 11389.6, 18758.4, 49404.4", \
            "21103.5, 22439.5, 25157, 32536, 63190.9", \
            "52641.1, 57197.9, 66373.9, 80530.9, 111460", \
            "110957, 124426, 151817, 194253, 249388" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "1996.68, 2813.97, 5556.73, 15437, 56582.3", \
            "2164.75, 2862.93, 5556.81, 15435.6, 56581.9", \
            "5472.61, 5662.86, 6751.78, 15433.5, 56582.5", \
            "19091.5, 19564.3, 20313.9, 21977.8, 56582.3", \
            "57689.6, 59274.5, 61497, 63407.9, 71797" \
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
            "0.000572772, 0.000680983, 0.00103922, 0.00232251, 0.00766283", \
            "0.000562813, 0.000671895, 0.00103246, 0.00231917, 0.00766169", \
            "0.000556152, 0.000664964, 0.00102547, 0.00231385, 0.00765941", \
            "0.00055128, 0.000659431, 0.00101878, 0.00230637, 0.00765406", \
            "0.000556436, 0.000662782, 0.00101877, 0.00230238, 0.00764786" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "-5.93282e-05, -0.000165231, -0.000520091, -0.00180085, -0.00714065", \
            "-6.69365e-05, -0.000171201, -0.000523408, -0.00180197, -0.00714075", \
            "-7.43119e-05, -0.000178465, -0.000529291, -0.00180496, -0.0071417", \
            "-7.91175e-05, -0.000184412, -0.000536564, -0.00181137, -0.00714459", \
            "-7.32048e-05, -0.000180577, -0.000536734, -0.00181601, -0.00714955" \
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
      capacitance : 0.00300752;
      rise_capacitance : 0.00300737;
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
      capacitance : 0.0145223;
      rise_capacitance : 0.0145247;
      fall_capacitance : 0.01452;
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
            "19242.5, 20753, 26570.5, 48741.1, 143069", \
            "23926.7, 25617, 31691.2, 54285.8, 148997", \
            "37843.9, 39565, 45653.8, 68315.8, 163340", \
            "85178.7, 86383.2, 91526.2, 113336, 208143", \
            "207313, 207568, 210569, 230061, 324913" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "12472.1, 14923, 23084.3, 52484.4, 174982", \
            "12473.8, 14922.8, 23084.5, 52483.9, 174982", \
            "12476.2, 14924.5, 23084.6, 52484.3, 174982", \
            "12454.1, 14896.9, 23064.1, 52483.9, 174982", \
            "12830, 15267.7, 23388.7, 52570.4, 174962" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "102378, 86639.7, 44254.3, 36267.1, 72932.3", \
            "110707, 101475, 63044.9, 44657, 79199.4", \
            "121226, 112465, 79999.6, 61793.6, 95093.9", \
            "161745, 152666, 128339, 116442, 150001", \
            "299298, 292885, 279620, 274554, 307746" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5324.03, 6234.41, 9310.27, 20459.6, 67024.6", \
            "5311.16, 6229.91, 9304.87, 20457.3, 67024.9", \
            "5311.43, 6229.18, 9304.03, 20457.5, 67025.2", \
            "5312.41, 6228.51, 9308.02, 20457.6, 67025.4", \
            "5313.99, 6228.31, 9303.03, 20455.4, 67025.3" \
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
            "0.0025171, 0.00231667, 0.00235545, 0.00375241, 0.0107624", \
            "0.00213313, 0.00207196, 0.00227383, 0.0037932, 0.0108589", \
            "0.00250283, 0.00247116, 0.00268903, 0.00420727, 0.0112996", \
            "0.00444825, 0.00431185, 0.00433127, 0.00566295, 0.0126857", \
            "0.00858647, 0.00835954, 0.00812111, 0.00912017, 0.0160324" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0293052, 0.0241767, 0.0105617, 0.00450712, -0.000631245", \
            "0.0302114, 0.0270309, 0.0144733, 0.00537694, -0.000370165", \
            "0.0293575, 0.0263352, 0.0155614, 0.00650242, 0.000392984", \
            "0.0275519, 0.0244732, 0.0161809, 0.00894819, 0.00289521", \
            "0.0290369, 0.0267933, 0.0217945, 0.0164746, 0.0102684" \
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
      capacitance : 0.00659535;
      rise_capacitance : 0.00662987;
      fall_capacitance : 0.00656083;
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
            "39052.1, 42513.4, 54765.6, 100848, 295505", \
            "43413.2, 47140.1, 59831.7, 106320, 301189", \
            "55463.9, 59372.1, 72449.2, 119475, 314750", \
            "103916, 107907, 121157, 168536, 364428", \
            "246672, 251301, 265596, 314201, 510961" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "23535, 27656.7, 41415.5, 91103.2, 298572", \
            "23590.4, 27711.4, 41477.4, 91168.7, 298630", \
            "23625.5, 27751.2, 41519.8, 91213.4, 298672", \
            "23665.8, 27790.4, 41565.8, 91261.7, 298718", \
            "27165.8, 30199.6, 41994.9, 91303.9, 298759" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "15824.4, 17333.2, 22466.7, 41273.2, 120130", \
            "21148.7, 22707.5, 27924.5, 46806.5, 125703", \
            "34826.5, 36436, 41754.1, 60754.8, 139724", \
            "85188.8, 86951.7, 92597.9, 112015, 191272", \
            "217947, 222439, 233916, 258493, 339783" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "9793.48, 11478.6, 17139, 37543.3, 122700", \
            "9793.92, 11486.9, 17140.5, 37551, 122710", \
            "9793.91, 11483.5, 17145.6, 37555.3, 122718", \
            "10233.2, 11696.2, 17140.6, 37559, 122725", \
            "21938.4, 23094.4, 26234.9, 39121.7, 122731" \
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
            "0.00198392, 0.0020974, 0.00251612, 0.00413728, 0.0110359", \
            "0.0019217, 0.00204858, 0.00248875, 0.00412822, 0.0110358", \
            "0.00184312, 0.00197952, 0.00243946, 0.00410489, 0.0110308", \
            "0.00190934, 0.00205038, 0.0025197, 0.00420265, 0.011157", \
            "0.00234097, 0.0025095, 0.00303758, 0.00478789, 0.0117871" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.000792978, 0.000717669, 0.00048214, -0.000319219, -0.00359222", \
            "0.000766194, 0.0006967, 0.000470503, -0.000322804, -0.00359209", \
            "0.000750848, 0.000687526, 0.000473485, -0.000306301, -0.0035679", \
            "0.00104064, 0.000998062, 0.0008268, 9.90773e-05, -0.00312825", \
            "0.00164536, 0.00166701, 0.00166589, 0.00126924, -0.00168514" \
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
