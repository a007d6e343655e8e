/* SWALT standard cells, corner tt_025C_0v40: SKY130 tt models, 25 C, 0.4 V.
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
 *   cells can drive here. The unit inverter swalt_inv_1 drives 7.77e-10 A here (mean of pull-down and
 *   pull-up, output held at the far rail) against 0.000227 A at tt_025C_1v80: the time it takes to
 *   swing a load, C x VDD / I, is 6.5e+04 times as long (characterisation/timescale.py). Every time of the
 *   characterisation (slew indices, edge holds, time step) is the block corners' times x the time scale
 *   100000, the first 1-2-5 step at or above that ratio, and so is default_max_transition:
 *   1.5 ns x 100000 = 150000 ns. In that time the cells
 *   drive what they drive at the block corners in 1.5 ns, so default_max_capacitance stays
 *   0.1 pF and default_max_fanout 8; an output pin whose slowest transition
 *   would pass max_transition first has its own, lower, max_capacitance.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance (0.005, 0.02, 0.07, 0.25, 1 of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads 0.05 and 0.1 pF, cut to 2 digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew 15000 ns; for a cell that does not
 *   switch, at input slew 150000 ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus 1.2e+06 ns (swalt_edge_hold_ns), after which the output is within
 *   0.1 % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_tt_025C_0v40) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);
  define (swalt_static, cell, string);
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : 1.2e+06;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.4;
  operating_conditions (tt_025C_0v40) {
    process : 1;
    temperature : 25;
    voltage : 0.4;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_0v40;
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
  default_max_transition : 150000;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 5000, 15000, 50000, 150000");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1000, 5000, 15000, 50000, 150000");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 3.39033e-06;
    leakage_power () {
      when : "!A";
      value : 3.69012e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 3.09053e-06;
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
      capacitance : 0.00295214;
      rise_capacitance : 0.00295227;
      fall_capacitance : 0.002952;
      max_transition : 150000;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2262.55, 3007.76, 5444.38, 14153.7, 50391.9", \
            "4846.39, 5590.93, 8040.68, 16771.1, 53022.9", \
            "11078.4, 12121.9, 14595.9, 23332.2, 59601.3", \
            "26919.4, 30232.7, 36367.3, 46383.9, 82657.5", \
            "56085, 65274.9, 82517.6, 108062, 148595" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1596.17, 2530.64, 5667.62, 16962.8, 64017.9", \
            "1602.2, 2530.49, 5667.15, 16962.3, 64017.8", \
            "2995.49, 3362.01, 5758.12, 16962.8, 64017.9", \
            "9884.72, 10450.7, 11391, 17799.7, 64017.8", \
            "28195.6, 30017.7, 32545.5, 35485.6, 65034.4" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1347.53, 1650.58, 2646.45, 6213.28, 21061", \
            "4081.22, 4393.63, 5394.97, 8968.24, 23819.3", \
            "9790.34, 10674.6, 12269.8, 15860.5, 30716.8", \
            "23862, 26849.7, 32218.2, 39774.1, 54865.6", \
            "48933.3, 57499.4, 73295.5, 95816.5, 123851" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "673.341, 1069.6, 2395.78, 7174.9, 27071.5", \
            "878.021, 1152.21, 2396.31, 7174.91, 27071.5", \
            "2655.63, 2791.55, 3176.82, 7174.7, 27071.6", \
            "9270.5, 9625.12, 10091.4, 10771.3, 27071.6", \
            "27191, 28650.2, 30317.1, 31472.6, 35152.9" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000472231, 0.000594916, 0.000999151, 0.00244049, 0.00844128", \
            "0.000461941, 0.000585153, 0.000991963, 0.00243711, 0.00844037", \
            "0.000455201, 0.000577993, 0.000984348, 0.00243085, 0.00843738", \
            "0.000453359, 0.000574668, 0.000978028, 0.00242374, 0.00843207", \
            "0.000466761, 0.000584635, 0.0009823, 0.00242135, 0.00842639" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-8.27814e-05, -0.000200442, -0.00059806, -0.00203671, -0.00803634", \
            "-9.33472e-05, -0.000209606, -0.00060393, -0.00203928, -0.00803731", \
            "-9.98163e-05, -0.000216658, -0.000610818, -0.00204352, -0.00803881", \
            "-0.000101813, -0.00022047, -0.000616861, -0.00205055, -0.00804279", \
            "-8.72093e-05, -0.00020946, -0.000612179, -0.00205242, -0.00804777" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 9.66463e-06;
    leakage_power () {
      when : "!A";
      value : 9.35921e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 9.97006e-06;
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
      capacitance : 0.0034375;
      rise_capacitance : 0.00343765;
      fall_capacitance : 0.00343735;
      max_transition : 150000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5651.9, 6058.46, 7337.96, 11758.2, 29889.5", \
            "8389.12, 8793.08, 10064.6, 14475.7, 32631.6", \
            "15241.2, 15640.3, 16905.5, 21314.4, 39481", \
            "37638.4, 38069.2, 39350.8, 43710.7, 61837.2", \
            "85450.8, 86304.8, 88261.1, 93044.1, 111026" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1540.57, 2001.55, 3557.89, 9200.05, 32725.5", \
            "1540.92, 2001.57, 3557.98, 9201.05, 32725.7", \
            "1542.5, 2002.56, 3558.23, 9201.13, 32725.7", \
            "1976.87, 2355.67, 3746.74, 9229.01, 32725.7", \
            "5047.62, 5266.75, 6115.01, 10530.8, 33081.2" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "9444.68, 9726.79, 10443.3, 12427.4, 19935.7", \
            "12012.7, 12295.1, 13010.7, 14993.8, 22510", \
            "18545.6, 18826.5, 19538.7, 21519.3, 29041.3", \
            "41439.5, 41744.3, 42479.1, 44465.1, 51988.6", \
            "93667.1, 94465, 96134.9, 99171.5, 107108" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1572.36, 1743.63, 2329.97, 4571.29, 14453.2", \
            "1571.29, 1742.46, 2330.34, 4571.66, 14454.1", \
            "1574.26, 1749.4, 2332.88, 4572.71, 14454", \
            "1800.9, 1931.78, 2435.75, 4594.41, 14453.9", \
            "5329.44, 5391.55, 5609.72, 6919.47, 15445" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000891405, 0.00101937, 0.00143461, 0.00289543, 0.00889411", \
            "0.000879915, 0.00100697, 0.00141927, 0.00287685, 0.00888449", \
            "0.000857151, 0.000982748, 0.00139326, 0.00285032, 0.00886222", \
            "0.000827243, 0.000952681, 0.00136307, 0.00282066, 0.00883532", \
            "0.000817825, 0.000941689, 0.00135017, 0.0028032, 0.00882097" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00135433, 0.00124281, 0.000859369, -0.000562204, -0.00656261", \
            "0.00134195, 0.0012303, 0.000845971, -0.000576035, -0.00656949", \
            "0.00132808, 0.00121494, 0.000827223, -0.00059756, -0.0065854", \
            "0.00130233, 0.00118782, 0.000798832, -0.000625608, -0.00660886", \
            "0.00129327, 0.0011771, 0.000785647, -0.000640124, -0.00662241" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 3.68754e-06;
    leakage_power () {
      when : "!A&!B";
      value : 1.76348e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.69008e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.62765e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 5.66896e-06;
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
      capacitance : 0.00306529;
      rise_capacitance : 0.0030652;
      fall_capacitance : 0.00306537;
      max_transition : 150000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00293219;
      rise_capacitance : 0.00294232;
      fall_capacitance : 0.00292205;
      max_transition : 150000;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2627.42, 3368.57, 5804.07, 14513.2, 50750.9", \
            "5198.86, 5944.13, 8397.88, 17131.8, 53383.9", \
            "11613.1, 12497.2, 14943.6, 23688.7, 59962.5", \
            "28587.4, 31382.7, 36954.3, 46727.8, 83012.9", \
            "60625.9, 68444.3, 84131.8, 108675, 148938" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2013.32, 2945.68, 6082.22, 17377.3, 64432.1", \
            "2011.03, 2945.8, 6082.62, 17377.2, 64432.1", \
            "3098.88, 3581.55, 6132.93, 17376.8, 64432", \
            "10127.2, 10587.3, 11436, 18133, 64432", \
            "29112.3, 30502.2, 32692.6, 35514.2, 65401.9" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2472.88, 3159.85, 5427.8, 13555.7, 47391.5", \
            "4904.59, 5598.09, 7880.77, 16025.1, 49869.6", \
            "10793.6, 11736.4, 14071.4, 22214.8, 56068.8", \
            "25942.1, 28637.7, 34150.9, 44008.2, 77802.7", \
            "53861.4, 61281.9, 76231.3, 100222, 140112" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1836.61, 2691.43, 5551.75, 15852.3, 58762.2", \
            "1849.22, 2691.32, 5551.43, 15851.5, 58762.1", \
            "3197.43, 3595.17, 5745.5, 15851.6, 58762.1", \
            "9869.83, 10391.9, 11601.9, 17312.2, 58762.2", \
            "28287.1, 29625, 31842.6, 35792.7, 61423.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000524224, 0.00064616, 0.00104987, 0.00249129, 0.0084921", \
            "0.000511737, 0.000634962, 0.00104202, 0.00248817, 0.00849157", \
            "0.000503423, 0.000626228, 0.00103266, 0.0024812, 0.00848859", \
            "0.000500031, 0.000621291, 0.0010245, 0.00247185, 0.00848228", \
            "0.000511348, 0.000629795, 0.00102817, 0.0024679, 0.00847464" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-1.83846e-05, -0.00013678, -0.000534783, -0.00197354, -0.00797313", \
            "-2.90968e-05, -0.000145972, -0.000540763, -0.00197623, -0.00797415", \
            "-3.66387e-05, -0.00015374, -0.000548067, -0.00198072, -0.00797576", \
            "-3.99446e-05, -0.000158573, -0.00055485, -0.00198827, -0.00798006", \
            "-2.76116e-05, -0.000149239, -0.000551203, -0.00199085, -0.00798564" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2920.27, 3675.2, 6144.2, 14913.5, 51225.5", \
            "5511.08, 6271.69, 8752.48, 17536.2, 53856.6", \
            "12053.3, 12836.9, 15312.7, 24106.5, 60440.4", \
            "30299.2, 32635.5, 37629.9, 47160.3, 83503", \
            "66067.8, 72498.6, 86347, 109540, 149444" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2217.38, 3164.17, 6331.07, 17679.3, 64814", \
            "2217.55, 3164.01, 6331.57, 17678.8, 64814", \
            "2909.78, 3555.01, 6344.85, 17679.4, 64813.9", \
            "9130.75, 9826.12, 11011.3, 18307.5, 64814", \
            "26488.6, 28389.2, 31445.4, 35029.9, 65706.6" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2837.66, 3518.08, 5776.29, 13899, 47732.7", \
            "5564.76, 6249.36, 8514.87, 16644.7, 50482.3", \
            "12077, 12800.7, 15074.4, 23214, 57059.3", \
            "30102.2, 32143.4, 36704.6, 45859, 79752.5", \
            "64648.6, 70726.1, 83713.9, 105689, 144361" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1838.59, 2691.28, 5551.58, 15851.7, 58762", \
            "1837.83, 2691.37, 5551.38, 15851.9, 58762", \
            "2225.46, 2914.63, 5558.62, 15852.1, 58762", \
            "6440.12, 7396.26, 9343.47, 16516.3, 58761.9", \
            "19744.8, 21964.9, 25797.7, 31355.7, 60111.5" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000674395, 0.000794607, 0.00119696, 0.00263662, 0.00863651", \
            "0.000666219, 0.000787314, 0.001192, 0.00263426, 0.00863567", \
            "0.000659258, 0.000780432, 0.00118532, 0.00262969, 0.00863361", \
            "0.000655321, 0.000775936, 0.00117846, 0.00262322, 0.00862958", \
            "0.000664024, 0.000782985, 0.00118192, 0.00262092, 0.00862494" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.23463e-05, -0.000141942, -0.000541196, -0.00198067, -0.00798053", \
            "-2.69706e-05, -0.00014593, -0.000543893, -0.00198203, -0.00798119", \
            "-3.0537e-05, -0.000149453, -0.000547103, -0.001984, -0.00798192", \
            "-3.38312e-05, -0.000152865, -0.000550763, -0.0019876, -0.00798397", \
            "-3.40908e-05, -0.000153577, -0.000552414, -0.00199032, -0.0079871" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 3.62826e-06;
    leakage_power () {
      when : "!A&!B";
      value : 6.87946e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.09222e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.0027e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 1.53865e-06;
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
      capacitance : 0.00311496;
      rise_capacitance : 0.00311477;
      fall_capacitance : 0.00311515;
      max_transition : 150000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00309651;
      rise_capacitance : 0.00309635;
      fall_capacitance : 0.00309668;
      max_transition : 150000;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "5149.17, 6611.95, 11439.1, 28733.2, 100719", \
            "7682.11, 9151.81, 14002.7, 31333.2, 103342", \
            "13871.6, 15340.6, 20191.8, 37539.1, 109580", \
            "32724.8, 35356.6, 41456.1, 58857.6, 130941", \
            "69416.3, 76614.9, 91900.5, 119194, 191850" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3797.37, 5594.74, 11604.2, 33239.6, 123383", \
            "3796.98, 5594.7, 11604.2, 33239.6, 123383", \
            "3856.19, 5595.68, 11604.4, 33239.8, 123383", \
            "8052.21, 9391.26, 13337.4, 33239.8, 123383", \
            "23160.7, 25543.5, 30276.1, 41638.9, 123383" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1550.91, 1860.43, 2870.56, 6460.67, 21336.1", \
            "4301.05, 4608.56, 5621.64, 9216.52, 24094.4", \
            "10508.5, 11170.6, 12518.8, 16110.3, 30992.3", \
            "26497.4, 28678.9, 33133.8, 40105.8, 55142.4", \
            "56934.2, 63188.7, 76209.3, 96879, 124145" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "902.202, 1298.42, 2632.01, 7424.8, 27343.6", \
            "975.812, 1316.94, 2631.14, 7424.77, 27344.1", \
            "2503.38, 2659.36, 3219.54, 7423.96, 27343.6", \
            "8617.5, 9088.49, 9763.78, 10731.6, 27343.8", \
            "25855.1, 27347.5, 29417.6, 31084.8, 35196.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000586467, 0.000707984, 0.00111009, 0.00255188, 0.0085522", \
            "0.000578018, 0.000700161, 0.00110436, 0.00254932, 0.00855163", \
            "0.000571825, 0.000693757, 0.00109793, 0.0025443, 0.00854941", \
            "0.000565758, 0.000687671, 0.00109128, 0.00253734, 0.00854438", \
            "0.000565023, 0.00068603, 0.0010884, 0.00253242, 0.00853844" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.58976e-05, -9.35434e-05, -0.000492465, -0.00193185, -0.00793177", \
            "1.73165e-05, -0.000100611, -0.000497031, -0.00193408, -0.00793284", \
            "9.94047e-06, -0.000107992, -0.000503292, -0.00193752, -0.00793403", \
            "5.61396e-06, -0.000113289, -0.000510074, -0.00194405, -0.00793727", \
            "1.57812e-05, -0.00010533, -0.000506847, -0.00194653, -0.00794177" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4408.25, 5877.05, 10711.2, 28009.9, 99997.9", \
            "6672.8, 8148.46, 13009.8, 30351.1, 102367", \
            "12581.6, 14040.9, 18887, 36239.5, 108290", \
            "29503.1, 32726.5, 39648.5, 57031.5, 129069", \
            "61474, 69761.8, 86866.8, 116172, 188636" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3798.02, 5594.57, 11604.4, 33239.5, 123383", \
            "3797.12, 5594.57, 11604.4, 33239.8, 123383", \
            "4354.66, 5808.93, 11604.6, 33239.8, 123383", \
            "11116, 12038.3, 14820.6, 33263.4, 123383", \
            "30028.4, 31946, 35715.5, 44723.8, 123383" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1471.79, 1773.56, 2768.43, 6334.66, 21182.1", \
            "4213.19, 4517.46, 5518.53, 9090.75, 23941.1", \
            "10193.6, 10946.5, 12403.2, 15983.3, 30838.8", \
            "25217.6, 27756.7, 32657.1, 39931, 54988.1", \
            "52778.4, 60137.3, 74587.5, 96274.8, 123978" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "836.41, 1233.28, 2559.68, 7337, 27234.8", \
            "977.222, 1284.97, 2559.78, 7335.86, 27234.6", \
            "2726.2, 2831.99, 3260.75, 7337.27, 27234.3", \
            "9479.19, 9740.7, 10128, 10827.7, 27234.5", \
            "28028.5, 29095.5, 30457.4, 31502.4, 35236.5" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000567839, 0.000689777, 0.0010924, 0.00253447, 0.00853493", \
            "0.000557814, 0.000680448, 0.00108551, 0.00253131, 0.00853416", \
            "0.000551179, 0.000673346, 0.00107811, 0.00252547, 0.00853156", \
            "0.000547929, 0.000669159, 0.00107194, 0.00251804, 0.00852596", \
            "0.000559589, 0.000677939, 0.00107596, 0.00251589, 0.00852018" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-7.54371e-05, -0.000193909, -0.00059213, -0.00203097, -0.00803066", \
            "-8.58429e-05, -0.000202419, -0.00059722, -0.00203301, -0.00803129", \
            "-9.34604e-05, -0.000210461, -0.000604457, -0.00203701, -0.0080326", \
            "-9.66019e-05, -0.000215299, -0.000611601, -0.00204462, -0.00803642", \
            "-8.3798e-05, -0.000205615, -0.00060781, -0.0020476, -0.00804193" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at tt_025C_0v40: stuck: window wider than the supply, 0.544 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.422 V, down -0.122 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, 0.544 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.422 V, down -0.122 V)";
    cell_leakage_power : 0.152995;
    leakage_power () {
      when : "!A&!X";
      value : 2.37291e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 0.177366;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 2.06973e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 0.43457;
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
      capacitance : 0.00304974;
      rise_capacitance : 0.0030497;
      fall_capacitance : 0.00304977;
      max_transition : 150000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
    }
  }
  cell (swalt_tist_k1) {
    /* does not switch at tt_025C_0v40: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.4 V at 0.4 V; A thresholds: up 0.366 V, down -0.034 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.4 V at 0.4 V; A thresholds: up 0.366 V, down -0.034 V)";
    cell_leakage_power : 0.0584147;
    leakage_power () {
      when : "!A&!X";
      value : 9.97009e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 0.175225;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 9.35917e-06;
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
      capacitance : 0.00289052;
      rise_capacitance : 0.0029758;
      fall_capacitance : 0.00280525;
      max_transition : 150000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
    }
  }
  cell (swalt_tist_k1o5) {
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
    cell_leakage_power : 2.22131e-05;
    leakage_power () {
      when : "!A";
      value : 2.3729e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.06971e-05;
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
      capacitance : 0.0148325;
      rise_capacitance : 0.0148366;
      fall_capacitance : 0.0148284;
      max_transition : 150000;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7567.85, 8184.52, 10464.3, 19043.3, 55440", \
            "10061.5, 10733.8, 13098.3, 21831.1, 58386.9", \
            "17106.9, 17768.3, 20106.7, 28835.8, 65496.5", \
            "40499.9, 40935.8, 42856, 51206.2, 87765.1", \
            "100889, 100990, 102124, 109594, 146312" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4758.79, 5698.23, 8837.76, 20148.4, 67274.6", \
            "4758.85, 5698.11, 8837.85, 20148.2, 67274.6", \
            "4758.98, 5698.17, 8837.92, 20148.2, 67274.6", \
            "4752.46, 5693.37, 8828.64, 20149, 67274.5", \
            "4948.13, 5888.42, 9015.29, 20251.4, 67276.9" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "34781.6, 29615.1, 15620, 13997.9, 29682.8", \
            "37290.9, 33663.2, 21399.7, 17636, 32742.9", \
            "41757, 38096.9, 28334.1, 25517.5, 40476", \
            "62124.9, 59151.4, 53374, 52501.2, 67508.1", \
            "133911, 132647, 130495, 130638, 144751" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2227.12, 2625.91, 3950.78, 8749.32, 28774", \
            "2227.58, 2623.2, 3951.52, 8750.89, 28773.3", \
            "2227.78, 2622.71, 3951.92, 8751.44, 28773.8", \
            "2228.02, 2623.37, 3950.76, 8747.98, 28773.4", \
            "2228.99, 2623.1, 3948.09, 8746.99, 28773.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00224834, 0.00213727, 0.00227431, 0.00374354, 0.0108776", \
            "0.00200058, 0.0019901, 0.00225369, 0.00382927, 0.0110218", \
            "0.00257623, 0.00256833, 0.00281617, 0.00436963, 0.01158", \
            "0.0048091, 0.00470407, 0.00476262, 0.00613033, 0.0132705", \
            "0.00953248, 0.00936283, 0.00921414, 0.0102866, 0.0173439" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0254195, 0.0210011, 0.0091718, 0.00392869, -0.00123019", \
            "0.0253349, 0.022115, 0.0115553, 0.00469402, -0.000897192", \
            "0.0237445, 0.0205282, 0.0119144, 0.00575511, 4.20646e-05", \
            "0.0219553, 0.0193143, 0.0137769, 0.00904375, 0.00333738", \
            "0.0273599, 0.0260359, 0.0232112, 0.0191876, 0.0129018" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 9.97311e-06;
    leakage_power () {
      when : "!A";
      value : 9.83245e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 1.01138e-05;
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
      capacitance : 0.00674212;
      rise_capacitance : 0.0067778;
      fall_capacitance : 0.00670645;
      max_transition : 150000;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 150000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "14960.9, 16531.8, 22069.9, 42751, 129836", \
            "17151.5, 18843, 24570.3, 45417.6, 132587", \
            "23275.2, 25034.1, 30904.7, 51955.4, 139280", \
            "47695.6, 49506.1, 55471.8, 76682.4, 164259", \
            "116670, 119478, 126780, 148937, 237075" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "8807.27, 10630.8, 16726.9, 38745.2, 130680", \
            "8831.42, 10653.8, 16754, 38773.6, 130704", \
            "8845.42, 10672.2, 16771.1, 38792.5, 130722", \
            "8860.6, 10688.3, 16789.8, 38812.5, 130741", \
            "12739.6, 13790.9, 17966.6, 38829.8, 130758" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6850.49, 7626.93, 10263.1, 19892.2, 60205.5", \
            "9485.76, 10295.7, 12984.6, 22658.1, 62994.2", \
            "16367, 17203.4, 19946.7, 29687, 70065.2", \
            "41513.2, 42455.8, 45406.3, 55394.2, 95935.3", \
            "106137, 108854, 115465, 128631, 170240" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4217.92, 5082.71, 7970.14, 18402, 61938.8", \
            "4223.65, 5084.66, 7973.09, 18406.4, 61944.7", \
            "4225.15, 5086.81, 7976.07, 18408.7, 61948.9", \
            "4741.25, 5381.04, 7980.47, 18412.2, 61952.5", \
            "10883.9, 11490.7, 13126.2, 19342.8, 61955.1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00198784, 0.0021299, 0.0026485, 0.00462798, 0.013003", \
            "0.00191833, 0.00207646, 0.00261947, 0.00461876, 0.0130033", \
            "0.00184862, 0.00201608, 0.00257832, 0.00460333, 0.0130064", \
            "0.00203156, 0.00220634, 0.00278199, 0.00482801, 0.013262", \
            "0.00261023, 0.00283554, 0.00352432, 0.00570784, 0.014219" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000780073, 0.00069149, 0.00041425, -0.000537513, -0.00444361", \
            "0.000739478, 0.000659903, 0.000396566, -0.000543589, -0.00444446", \
            "0.000734003, 0.000662204, 0.000414512, -0.000507658, -0.00439805", \
            "0.00105588, 0.00101645, 0.000833435, -1.57832e-05, -0.00386041", \
            "0.00168474, 0.00172766, 0.00176054, 0.00132859, -0.00217986" \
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
    cell_leakage_power : 3.0689e-05;
    leakage_power () {
      when : "!EN";
      value : 3.0689e-05;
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
      capacitance : 0.00487048;
      rise_capacitance : 0.00490492;
      fall_capacitance : 0.00483605;
      max_transition : 150000;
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
    cell_leakage_power : 2.20146e-05;
    leakage_power () {
      when : "!EN";
      value : 2.20146e-05;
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
      capacitance : 0.00536883;
      rise_capacitance : 0.00539531;
      fall_capacitance : 0.00534235;
      max_transition : 150000;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
