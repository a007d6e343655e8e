/* SWALT standard cells, corner ss_025C_0v40: SKY130 ss models, 25 C, 0.4 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice, swalt_ring.pex.spice, swalt_relosc.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
 * Oscillators (swalt_ring, swalt_relosc): the output is an unclocked source: no function and no timing
 *   arcs, so the cell is dont_use with swalt_noswitch "oscillator: an unclocked source, no timing arcs
 *   (make oscillators gives its frequency)"; the oscillator stage (oscillators/, make oscillators)
 *   measures its frequency, swing and current against VDD. swalt_static names the state in which the
 *   cell holds still, its enable off, with its output's level there: at that state's operating point
 *   the output sits within the operating range's full-swing band of that rail. Leakage: that state
 *   alone (its when, and cell_leakage_power); with the enable on the cell oscillates and draws its
 *   switching current, which is no leakage, and no figure is stated for it here. Input capacitance: the
 *   charge the input source delivers between the static state and the oscillating state / VDD, rise and
 *   fall, each state's charge the line through its means over the two halves of the last 20 ns x the
 *   time scale of a 40 ns hold (whole periods of the output where it oscillates, so the phase at which
 *   an edge ends does not count; a constant current through the source is no charge), taken at the
 *   edge's end, at input slew 0.15 ns x the time scale and 0.0005 pF on the output.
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
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew 30000 ns; for a cell that does not
 *   switch, at input slew 300000 ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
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
  define (swalt_static, cell, string);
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
            "5637.91, 7563.38, 13879.3, 36478.5, 130531", \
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
            "4335.33, 6774.45, 14931.7, 44298.5, 166650", \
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
            "2951.15, 3653.07, 5955.93, 14224.4, 48653.1", \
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
            "1639.27, 2558.31, 5641.34, 16741.3, 62974.1", \
            "1907.46, 2638.9, 5641.43, 16741.1, 62973.1", \
            "5332.08, 5613.22, 6807.35, 16740.5, 62973.4", \
            "18715.3, 19388.1, 20312.4, 22550.2, 62973.4", \
            "56336.8, 58674.4, 61431.9, 63488.4, 75458.8" \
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
            "0.000479429, 0.00060143, 0.0010053, 0.00244607, 0.00844668", \
            "0.000469204, 0.000591984, 0.000998488, 0.00244285, 0.00844555", \
            "0.000462372, 0.000584939, 0.000991391, 0.00243741, 0.00844314", \
            "0.000458347, 0.000580084, 0.000984629, 0.00243018, 0.00843823", \
            "0.000464729, 0.000583997, 0.000983989, 0.00242609, 0.00843215" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-7.02346e-05, -0.000188718, -0.000587141, -0.00202628, -0.00802605", \
            "-7.85843e-05, -0.000195422, -0.00059097, -0.00202774, -0.00802646", \
            "-8.51177e-05, -0.000202108, -0.000596685, -0.00203078, -0.00802747", \
            "-8.89588e-05, -0.000207182, -0.000603078, -0.00203672, -0.0080303", \
            "-8.16984e-05, -0.000202589, -0.000602907, -0.00204066, -0.00803483" \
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
            "13534.9, 14576.9, 17881.3, 29338, 76383.2", \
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
            "4083.1, 5287.98, 9347.07, 24021.4, 85193.4", \
            "4082.94, 5288.24, 9347.06, 24022, 85193.5", \
            "4083.2, 5289.48, 9347.44, 24022.9, 85193.4", \
            "4610.49, 5685.07, 9502.69, 24030.4, 85193.5", \
            "9903.44, 10618.5, 13405.1, 26116.4, 85618.7" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "23952, 24647.2, 26388.2, 31072.2, 48521.8", \
            "29177.2, 29872.3, 31612.5, 36298.3, 53764.3", \
            "42501.9, 43194.3, 44928.3, 49608.2, 67087.8", \
            "89521.1, 90211.1, 91948.6, 96632.9, 114125", \
            "208714, 210207, 213392, 219596, 237486" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4034.63, 4435.58, 5776.92, 10908.2, 33805.4", \
            "4031.6, 4432.13, 5768.24, 10909.4, 33806.2", \
            "4033.14, 4437.56, 5777.48, 10912.4, 33805.9", \
            "4100.38, 4491.02, 5822.76, 10921, 33806.3", \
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
            "0.000904779, 0.00103216, 0.00144663, 0.00290409, 0.00890358", \
            "0.000896834, 0.00102356, 0.00143566, 0.00289063, 0.00889925", \
            "0.000877638, 0.00100286, 0.00141287, 0.00286719, 0.00888007", \
            "0.000847173, 0.000972206, 0.00138227, 0.00283761, 0.00885334", \
            "0.000830174, 0.000954515, 0.00136355, 0.00281858, 0.0088347" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00136395, 0.00125163, 0.000866524, -0.000557931, -0.00656049", \
            "0.00135202, 0.00123965, 0.000854001, -0.000569697, -0.00656614", \
            "0.00133984, 0.00122651, 0.000838268, -0.000587922, -0.0065788", \
            "0.00131659, 0.00120163, 0.000811564, -0.000614704, -0.00660069", \
            "0.00130003, 0.00118412, 0.000792901, -0.000633339, -0.00661723" \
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
            "6584.4, 8503.64, 14816.2, 37414.9, 131468", \
            "11819.4, 13752.4, 20111.6, 42767.9, 136852", \
            "25197, 27119.8, 33472, 56165.2, 150301", \
            "64694.3, 69893.6, 80281.6, 103232, 197413", \
            "144645, 159670, 189704, 236272, 332153" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5429.93, 7864.17, 16020.6, 45388.1, 167739", \
            "5426.11, 7864.78, 16021.5, 45387.7, 167739", \
            "6443.85, 8268.72, 16022.2, 45387.9, 167739", \
            "19437.6, 20218, 22375.2, 45487.3, 167739", \
            "57661.8, 59774.8, 63125.6, 68591.7, 167739" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5659.07, 7250.47, 12515.6, 31416.2, 110121", \
            "10519.7, 12125.1, 17422.2, 36350.6, 115068", \
            "22569.1, 24485.1, 29773.9, 48710, 127444", \
            "54490.5, 59834.2, 70969.4, 92181.7, 170823", \
            "113894, 128786, 158920, 207792, 295120" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4445.95, 6432.84, 13090.2, 37064.6, 136944", \
            "4441.19, 6432.63, 13090.6, 37065.3, 136944", \
            "6625.89, 7763.39, 13262.2, 37064.8, 136944", \
            "20081, 21183, 23878.6, 38976.5, 136944", \
            "58364.4, 60711.6, 64961.8, 73580.9, 139941" \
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
            "0.000530392, 0.00065199, 0.00105529, 0.00249622, 0.00849683", \
            "0.000518524, 0.000641499, 0.00104818, 0.00249331, 0.00849612", \
            "0.000510392, 0.000632885, 0.00103955, 0.00248733, 0.00849377", \
            "0.000504944, 0.000626533, 0.00103116, 0.00247805, 0.00848806", \
            "0.000509562, 0.000629136, 0.00102972, 0.00247257, 0.00848026" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-4.59247e-06, -0.000123744, -0.000522448, -0.00196163, -0.00796137", \
            "-1.28307e-05, -0.000130323, -0.000526316, -0.00196316, -0.0079618", \
            "-2.02441e-05, -0.000137485, -0.000532292, -0.00196636, -0.00796289", \
            "-2.51578e-05, -0.000143438, -0.000539334, -0.00197274, -0.00796593", \
            "-1.96996e-05, -0.000140176, -0.000539987, -0.00197724, -0.00797089" \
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
            "7392.78, 9350.57, 15760.2, 38527.2, 132786", \
            "12676, 14647.5, 21085.9, 43885.7, 138162", \
            "26078.7, 28037.8, 34482.8, 57312.1, 151621", \
            "67883, 72233.9, 81541.9, 104418, 198762", \
            "155315, 167593, 193998, 237924, 333541" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6003.5, 8471.6, 16711, 46225.6, 168799", \
            "6003.27, 8471.35, 16711.5, 46225.2, 168799", \
            "6462.77, 8603.38, 16710.2, 46225.6, 168799", \
            "17496.3, 18727.5, 21911.1, 46262.8, 168799", \
            "51998.9, 55300.9, 60540.1, 67909.7, 168800" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6539.46, 8115.75, 13368.2, 32260.2, 110961", \
            "12013.8, 13600.6, 18864.2, 37767.9, 116475", \
            "25180.5, 26776.3, 32054.9, 50976.8, 129696", \
            "63037.7, 67056, 76202.2, 96282.5, 175085", \
            "137013, 148872, 174578, 218931, 304245" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4443.47, 6432.36, 13090.9, 37064.5, 136944", \
            "4444.45, 6432.91, 13090, 37064.6, 136944", \
            "4889.14, 6635.95, 13090.7, 37064.1, 136944", \
            "13063.6, 15027.5, 19229.3, 37697.6, 136944", \
            "39618.6, 44100.8, 52060.6, 64329.7, 138012" \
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
            "0.000686286, 0.000806284, 0.00120812, 0.00264773, 0.00864743", \
            "0.000678324, 0.000799342, 0.00120329, 0.00264523, 0.0086462", \
            "0.000672062, 0.000792671, 0.00119723, 0.00264128, 0.00864457", \
            "0.00066642, 0.000787129, 0.00119057, 0.00263488, 0.00864085", \
            "0.000669377, 0.000789143, 0.00118974, 0.00263119, 0.008636" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-9.9149e-06, -0.000129749, -0.000529268, -0.00196892, -0.00796882", \
            "-1.30434e-05, -0.000132345, -0.000530828, -0.00196955, -0.00796901", \
            "-1.64282e-05, -0.000135459, -0.000533384, -0.00197094, -0.00796952", \
            "-1.97281e-05, -0.000138816, -0.000536883, -0.00197386, -0.00797094", \
            "-2.13805e-05, -0.000140654, -0.000539197, -0.00197685, -0.00797355" \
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
            "13524.3, 17026.9, 28603.9, 70095.3, 242803", \
            "18665.5, 22188.2, 33825.5, 75406.2, 248172", \
            "31528.8, 35047.5, 46685.5, 88310.4, 261156", \
            "73519.4, 78265.5, 90478.9, 132151, 305078", \
            "163212, 175716, 203613, 256885, 430118" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10490.4, 14806.2, 29224.2, 81130.3, 297400", \
            "10486, 14807.3, 29224.8, 81130, 297400", \
            "10489.9, 14806.4, 29224.6, 81129.8, 297400", \
            "16347.8, 19165.5, 30511, 81130.3, 297400", \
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
            "5047.5, 5336.89, 6689.23, 15618.3, 56816.8", \
            "17361.7, 18212, 19531.3, 21774.1, 56817.1", \
            "52759.6, 55313.1, 59116, 62436.9, 71702.3" \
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
            "0.000588467, 0.000696407, 0.00105422, 0.00233725, 0.00767744", \
            "0.000580215, 0.000688776, 0.00104858, 0.0023345, 0.00767654", \
            "0.000574091, 0.000682662, 0.00104252, 0.00232988, 0.00767451", \
            "0.000567884, 0.000676468, 0.00103601, 0.00232319, 0.00766983", \
            "0.000565234, 0.000673315, 0.00103206, 0.00231801, 0.00766405" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "4.1849e-05, -6.47035e-05, -0.000420019, -0.00170118, -0.00704119", \
            "3.57941e-05, -6.96244e-05, -0.000423114, -0.00170262, -0.00704181", \
            "2.89346e-05, -7.60853e-05, -0.000428189, -0.00170528, -0.00704275", \
            "2.34241e-05, -8.2152e-05, -0.000434959, -0.00171084, -0.00704524", \
            "2.75306e-05, -7.95481e-05, -0.000435398, -0.00171486, -0.00704938" \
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
            "11659, 15174.8, 26767.6, 68270, 240984", \
            "16247.2, 19784.4, 31448, 73056.4, 245839", \
            "28288.8, 31807.7, 43454.7, 85105.8, 257980", \
            "67129.6, 72914, 86162.5, 127673, 300565", \
            "146547, 161386, 193190, 250249, 422639" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "10491.9, 14806.2, 29224.4, 81130.3, 297400", \
            "10489.7, 14806.5, 29224.7, 81129.9, 297400", \
            "10773.7, 14822.1, 29224.3, 81130.1, 297400", \
            "22202.8, 24073.7, 32627.6, 81130.4, 297400", \
            "60261.9, 63460.9, 70552.4, 95260.1, 297400" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "3217.87, 3838.46, 5889.15, 13248.1, 43889.4", \
            "8701.46, 9327.44, 11389.6, 18758.4, 49404.4", \
            "21103.5, 22439.5, 25157, 32536.1, 63190.7", \
            "52641.2, 57197.9, 66373.9, 80530.9, 111460", \
            "110957, 124426, 151817, 194253, 249388" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "1996.68, 2813.97, 5556.73, 15437, 56582.3", \
            "2164.74, 2862.93, 5556.81, 15435.6, 56581.9", \
            "5472.37, 5662.79, 6751.64, 15436.9, 56582.7", \
            "19091.5, 19564.3, 20313.9, 21977.8, 56582.3", \
            "57689.6, 59274.5, 61497, 63407.8, 71797" \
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
            "0.000572705, 0.000680981, 0.00103921, 0.00232251, 0.00766283", \
            "0.000562801, 0.000671892, 0.00103245, 0.00231917, 0.00766169", \
            "0.000556122, 0.000664977, 0.00102547, 0.00231384, 0.00765944", \
            "0.000551271, 0.000659428, 0.00101876, 0.00230637, 0.00765405", \
            "0.000556422, 0.000662779, 0.00101877, 0.00230238, 0.00764786" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.000445, 0.00178, 0.00623, 0.02225, 0.089");
          values ( \
            "-5.93329e-05, -0.000165243, -0.000520097, -0.00180087, -0.00714066", \
            "-6.69412e-05, -0.000171212, -0.000523414, -0.00180198, -0.00714076", \
            "-7.43169e-05, -0.000178477, -0.000529301, -0.00180496, -0.00714171", \
            "-7.91228e-05, -0.000184425, -0.000536571, -0.00181138, -0.0071446", \
            "-7.32107e-05, -0.00018059, -0.000536742, -0.00181602, -0.00714956" \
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
      capacitance : 0.00300764;
      rise_capacitance : 0.00300757;
      fall_capacitance : 0.0030077;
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
      capacitance : 0.00283263;
      rise_capacitance : 0.00291348;
      fall_capacitance : 0.00275178;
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
            "37843.3, 39564.9, 45653.7, 68315.7, 163340", \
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
            "12476.5, 14924.8, 23084.4, 52483.8, 174982", \
            "12454.1, 14896.9, 23064.1, 52483.9, 174982", \
            "12830, 15267.7, 23388.7, 52570.4, 174962" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "102378, 86639.6, 44254.3, 36267.1, 72932.3", \
            "110707, 101474, 63044.9, 44657, 79199.4", \
            "121226, 112465, 79999.6, 61793.6, 95093.9", \
            "161745, 152666, 128339, 116442, 150001", \
            "299298, 292884, 279620, 274554, 307746" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5323.88, 6234.76, 9310.28, 20459.6, 67024.6", \
            "5311.16, 6229.87, 9304.87, 20457.3, 67024.9", \
            "5311.42, 6229.2, 9304.03, 20457.5, 67025.2", \
            "5312.4, 6228.5, 9308.02, 20457.6, 67025.4", \
            "5313.99, 6228.3, 9303.03, 20455.4, 67025.3" \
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
            "0.00251569, 0.00231525, 0.00235402, 0.00375096, 0.0107609", \
            "0.00213171, 0.00207053, 0.0022724, 0.00379175, 0.0108574", \
            "0.00250138, 0.00246978, 0.00268763, 0.00420586, 0.0112981", \
            "0.00444686, 0.00431044, 0.00432986, 0.00566154, 0.0126843", \
            "0.00858483, 0.00835793, 0.00811946, 0.00911851, 0.0160307" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0293036, 0.0241752, 0.0105601, 0.00450554, -0.000632841", \
            "0.0302098, 0.0270293, 0.0144717, 0.00537536, -0.000371761", \
            "0.0293559, 0.0263336, 0.0155598, 0.00650085, 0.000391397", \
            "0.0275503, 0.0244716, 0.0161793, 0.00894661, 0.00289358", \
            "0.029035, 0.0267915, 0.0217927, 0.0164728, 0.0102666" \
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
            "39052, 42513.3, 54765.6, 100848, 295505", \
            "43413.4, 47140.3, 59831.9, 106320, 301189", \
            "55464, 59372.1, 72449.3, 119475, 314750", \
            "103916, 107907, 121157, 168536, 364428", \
            "246672, 251300, 265596, 314200, 510961" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "23535.5, 27656.9, 41415.9, 91103.2, 298572", \
            "23590.4, 27711.5, 41477.4, 91168.5, 298630", \
            "23629, 27752.3, 41520.8, 91213.2, 298672", \
            "23665.8, 27790.4, 41565.8, 91261.7, 298718", \
            "27165.8, 30199.7, 41994.9, 91303.8, 298759" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "15824.4, 17333.2, 22466.7, 41273.2, 120130", \
            "21148.2, 22707.7, 27924.4, 46806.5, 125703", \
            "34826.4, 36436, 41754.1, 60754.8, 139724", \
            "85188.9, 86951.8, 92597.9, 112015, 191272", \
            "217948, 222440, 233916, 258493, 339783" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "9793.46, 11478.6, 17139, 37543.3, 122700", \
            "9792.55, 11482.5, 17142.2, 37550.6, 122710", \
            "9793.98, 11483, 17145.6, 37555.3, 122718", \
            "10233.1, 11696.2, 17140.6, 37559, 122725", \
            "21938.1, 23094.2, 26234.8, 39121.6, 122731" \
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
            "0.00198405, 0.00209752, 0.00251625, 0.00413738, 0.0110358", \
            "0.00192183, 0.0020487, 0.00248889, 0.00412836, 0.0110357", \
            "0.00184327, 0.00197967, 0.00243962, 0.00410502, 0.0110308", \
            "0.00190947, 0.00205051, 0.00251983, 0.00420276, 0.011157", \
            "0.00234112, 0.00250963, 0.00303773, 0.00478804, 0.011787" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("2000, 10000, 30000, 100000, 300000");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.000793076, 0.000717755, 0.000482231, -0.000318978, -0.00359218", \
            "0.000766237, 0.000696747, 0.000470534, -0.000322637, -0.00359211", \
            "0.000750956, 0.000687624, 0.000473584, -0.000306056, -0.00356785", \
            "0.00104076, 0.000998164, 0.000826903, 9.93261e-05, -0.00312819", \
            "0.0016455, 0.00166713, 0.00166601, 0.00126952, -0.00168508" \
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
  cell (swalt_ring) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs (make oscillators gives its frequency); at !EN it holds still, Y = 0. Leakage: that state alone; oscillating it draws its switching current, no leakage. */
    area : 35.6592;
    cell_footprint : "swalt_ring";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 1.4081e-05;
    leakage_power () {
      when : "!EN";
      value : 1.4081e-05;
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
      capacitance : 0.00478102;
      rise_capacitance : 0.00481345;
      fall_capacitance : 0.0047486;
      max_transition : 300000;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (swalt_relosc) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs (make oscillators gives its frequency); at !EN it holds still, Y = 0. Leakage: that state alone; oscillating it draws its switching current, no leakage. */
    area : 58.1808;
    cell_footprint : "swalt_relosc";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 9.69534e-06;
    leakage_power () {
      when : "!EN";
      value : 9.69534e-06;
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
      capacitance : 0.00528299;
      rise_capacitance : 0.00530954;
      fall_capacitance : 0.00525645;
      max_transition : 300000;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
