/* SWALT standard cells, corner tt_025C_0v40: SKY130 tt models, 25 C, 0.4 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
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
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at input slew
 *   15000 ns and the pin's smallest load: along the pin's first arc; for a cell that does
 *   not switch, with the other inputs at 0 and the output starting in the level the function gives there.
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
            "2262.91, 3007.05, 5444.37, 14153.7, 50391.8", \
            "4846.47, 5590.73, 8040.67, 16771.1, 53022.8", \
            "11078.4, 12121.9, 14595.9, 23332.2, 59601.2", \
            "26919.3, 30232.5, 36367.2, 46383.8, 82657.4", \
            "56084.2, 65274.3, 82517.2, 108062, 148594" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1594.46, 2530.46, 5667.2, 16962.8, 64017.9", \
            "1602.3, 2530.5, 5667.14, 16962.4, 64017.9", \
            "2995.46, 3361.99, 5758.12, 16962.8, 64017.9", \
            "9884.94, 10450.9, 11391.2, 17799.7, 64017.8", \
            "28196.6, 30018.6, 32546.2, 35485.9, 65034.5" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1347.53, 1650.57, 2646.45, 6213.28, 21061", \
            "4081.24, 4393.61, 5394.96, 8968.23, 23819.3", \
            "9790.35, 10674.6, 12269.8, 15860.5, 30716.8", \
            "23861.9, 26849.6, 32218.2, 39774.1, 54865.6", \
            "48932.7, 57498.9, 73295.2, 95816.3, 123851" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "673.34, 1069.6, 2395.78, 7174.9, 27071.5", \
            "877.966, 1152.21, 2396.31, 7174.91, 27071.5", \
            "2655.62, 2791.55, 3176.82, 7174.74, 27071.6", \
            "9270.69, 9625.28, 10091.5, 10771.4, 27071.6", \
            "27191.9, 28651.1, 30317.7, 31472.4, 35153" \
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
            "0.000472358, 0.000595107, 0.000999312, 0.00244066, 0.00844145", \
            "0.000462125, 0.000585339, 0.000992139, 0.00243732, 0.00844058", \
            "0.000455398, 0.000578191, 0.000984543, 0.00243106, 0.00843755", \
            "0.00045356, 0.00057487, 0.00097823, 0.00242392, 0.00843226", \
            "0.000466987, 0.000584859, 0.000982515, 0.00242155, 0.0084266" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-8.25856e-05, -0.000200246, -0.000597862, -0.00203651, -0.00803614", \
            "-9.31545e-05, -0.000209411, -0.000603734, -0.00203909, -0.00803712", \
            "-9.96205e-05, -0.000216462, -0.000610621, -0.00204333, -0.00803861", \
            "-0.00010161, -0.000220268, -0.000616659, -0.00205035, -0.0080426", \
            "-8.69847e-05, -0.000209236, -0.000611958, -0.00205221, -0.00804756" \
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
            "5651.87, 6058.44, 7337.94, 11758.2, 29889.4", \
            "8389.12, 8793.07, 10064.6, 14475.7, 32631.5", \
            "15241.2, 15640.4, 16905.6, 21314.4, 39481", \
            "37638.4, 38069.2, 39350.8, 43710.7, 61837.2", \
            "85450.5, 86304.6, 88260.9, 93043.9, 111026" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1541.01, 2001.59, 3557.92, 9201.12, 32725.7", \
            "1540.92, 2001.57, 3557.98, 9201.06, 32725.7", \
            "1542.5, 2002.56, 3558.23, 9201.14, 32725.8", \
            "1976.88, 2355.68, 3746.74, 9228.99, 32725.6", \
            "5047.8, 5266.82, 6115.07, 10530.8, 33081.2" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "9444, 9726.64, 10443.5, 12427.5, 19935.8", \
            "12013, 12295, 13010.3, 14993.7, 22510", \
            "18545.6, 18826.4, 19538.7, 21519.3, 29041.3", \
            "41439.5, 41744.3, 42479.1, 44465, 51988.6", \
            "93666.8, 94464.7, 96134.6, 99171.2, 107108" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1570.66, 1742.65, 2329.2, 4571.56, 14454.1", \
            "1571.65, 1745.05, 2329.27, 4571.63, 14454.1", \
            "1574.26, 1749.41, 2332.88, 4572.72, 14454", \
            "1800.9, 1931.77, 2435.81, 4594.41, 14453.9", \
            "5329.57, 5391.66, 5609.82, 6919.53, 15445" \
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
            "0.000891888, 0.00101981, 0.00143503, 0.00289562, 0.00889453", \
            "0.000880345, 0.0010074, 0.00141969, 0.0028773, 0.00888491", \
            "0.000857597, 0.000983192, 0.00139371, 0.00285074, 0.00886265", \
            "0.000827706, 0.000953141, 0.00136353, 0.00282109, 0.00883576", \
            "0.000818334, 0.000942195, 0.00135067, 0.00280369, 0.00882146" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00135487, 0.00124332, 0.000859858, -0.000561726, -0.00656214", \
            "0.00134237, 0.00123077, 0.000846411, -0.000575588, -0.00656904", \
            "0.00132854, 0.0012154, 0.000827687, -0.000597098, -0.00658494", \
            "0.00130281, 0.0011883, 0.000799322, -0.000625124, -0.00660838", \
            "0.00129381, 0.00117763, 0.000786178, -0.000639594, -0.00662188" \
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
      capacitance : 0.00306528;
      rise_capacitance : 0.0030652;
      fall_capacitance : 0.00306535;
      max_transition : 150000;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00293159;
      rise_capacitance : 0.00294125;
      fall_capacitance : 0.00292192;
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
            "2626.86, 3369.36, 5804.13, 14513.2, 50750.9", \
            "5198.64, 5945.01, 8397.87, 17131.8, 53383.9", \
            "11613, 12497.1, 14943.5, 23688.6, 59962.3", \
            "28587.1, 31382.5, 36954.2, 46727.7, 83012.7", \
            "60624.5, 68443.1, 84130.9, 108675, 148938" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2010.18, 2945.59, 6082.06, 17377.1, 64432", \
            "2010.38, 2945.82, 6082.84, 17377.1, 64432", \
            "3098.97, 3581.62, 6132.94, 17376.8, 64431.9", \
            "10127.6, 10587.6, 11436.2, 18133.1, 64431.9", \
            "29114.2, 30503.9, 32693.9, 35514.9, 65401.9" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2472.88, 3159.85, 5427.79, 13555.6, 47391.4", \
            "4904.58, 5598.09, 7880.77, 16025.1, 49869.5", \
            "10793.6, 11736.4, 14071.4, 22214.8, 56068.8", \
            "25941.9, 28637.6, 34150.8, 44008.2, 77802.6", \
            "53861, 61281.4, 76231, 100221, 140112" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1836.61, 2691.44, 5551.76, 15852.3, 58762.3", \
            "1849.22, 2691.32, 5551.43, 15851.6, 58762.2", \
            "3197.4, 3595.23, 5745.51, 15851.7, 58762.1", \
            "9870.16, 10392.2, 11602, 17312.1, 58762.2", \
            "28288.1, 29625.8, 31843.2, 35793, 61423.3" \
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
            "0.000524296, 0.000646359, 0.00104995, 0.0024915, 0.00849232", \
            "0.000511923, 0.00063516, 0.00104236, 0.00248837, 0.00849175", \
            "0.000503627, 0.000626426, 0.00103286, 0.00248137, 0.00848878", \
            "0.000500246, 0.000621497, 0.00102471, 0.00247208, 0.00848249", \
            "0.000511594, 0.000630035, 0.00102841, 0.00246814, 0.00847485" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-1.79945e-05, -0.000136389, -0.000534394, -0.00197315, -0.00797275", \
            "-2.87078e-05, -0.000145582, -0.000540376, -0.00197585, -0.00797378", \
            "-3.62488e-05, -0.000153349, -0.000547678, -0.00198033, -0.00797538", \
            "-3.95468e-05, -0.000158174, -0.000554455, -0.00198788, -0.00797969", \
            "-2.71801e-05, -0.000148809, -0.000550782, -0.00199043, -0.00798524" \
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
            "2920.26, 3675.19, 6144.19, 14913.5, 51225.4", \
            "5511.02, 6271.63, 8752.42, 17536.1, 53856.5", \
            "12053.3, 12836.9, 15312.6, 24106.5, 60440.3", \
            "30299, 32635.3, 37629.8, 47160.2, 83502.8", \
            "66066.7, 72497.6, 86346.2, 109539, 149443" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2217.37, 3164.17, 6331.06, 17679.3, 64814", \
            "2217.55, 3164.01, 6331.57, 17678.8, 64814", \
            "2909.82, 3555.03, 6344.85, 17679.4, 64813.9", \
            "9131.06, 9826.38, 11011.5, 18307.5, 64814", \
            "26490.2, 28390.6, 31446.6, 35030.6, 65706.7" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2835.82, 3514.96, 5774.25, 13896.9, 47730.7", \
            "5564.11, 6246.79, 8512.65, 16642.5, 50480.1", \
            "12073.9, 12798.2, 15071.9, 23211.5, 57056.9", \
            "30090.2, 32134.1, 36699, 45855.5, 79749", \
            "64609.8, 70696.5, 83697.2, 105682, 144357" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1836.5, 2691.44, 5551.79, 15852.2, 58762.2", \
            "1837.01, 2691.41, 5551.88, 15852.3, 58762.3", \
            "2228.88, 2918.04, 5559.02, 15852, 58762", \
            "6451.11, 7406.22, 9350.11, 16517.5, 58762.1", \
            "19786.9, 22000.8, 25821.1, 31366, 60112.9" \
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
            "0.000674712, 0.000794918, 0.00119727, 0.00263695, 0.00863681", \
            "0.000666525, 0.000787618, 0.0011923, 0.00263455, 0.00863593", \
            "0.000659577, 0.000780746, 0.00118564, 0.00263002, 0.00863391", \
            "0.000655652, 0.000776262, 0.00117879, 0.00262353, 0.00862991", \
            "0.000664393, 0.000783349, 0.00118228, 0.00262124, 0.00862527" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.2014e-05, -0.000141571, -0.000540822, -0.0019803, -0.00798017", \
            "-2.65994e-05, -0.00014554, -0.000543506, -0.00198164, -0.00798081", \
            "-3.01435e-05, -0.000149036, -0.000546701, -0.00198361, -0.00798155", \
            "-3.34284e-05, -0.000152461, -0.00055036, -0.0019872, -0.00798358", \
            "-3.36236e-05, -0.000153117, -0.000551969, -0.0019899, -0.0079867" \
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
      capacitance : 0.00311486;
      rise_capacitance : 0.0031147;
      fall_capacitance : 0.00311502;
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
            "5147.77, 6610.57, 11438, 28732.1, 100718", \
            "7681.45, 9151.15, 14002, 31332.5, 103342", \
            "13870.4, 15339.4, 20190.5, 37537.8, 109579", \
            "32722.1, 35354.5, 41454.7, 58856.2, 130939", \
            "69407.6, 76608.1, 91896.4, 119192, 191848" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3795.77, 5594.64, 11604.4, 33239.8, 123383", \
            "3797.04, 5594.71, 11604.2, 33239.6, 123383", \
            "3856.47, 5595.66, 11604.4, 33239.8, 123383", \
            "8054.68, 9393.36, 13338.4, 33239.8, 123383", \
            "23171, 25551.9, 30281.6, 41641, 123383" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1551.11, 1860.31, 2870.59, 6460.7, 21336.1", \
            "4301.05, 4608.57, 5621.65, 9216.52, 24094.3", \
            "10508.5, 11170.6, 12518.8, 16110.3, 30992.3", \
            "26497.2, 28678.8, 33133.8, 40105.8, 55142.3", \
            "56933.1, 63187.8, 76208.7, 96878.7, 124145" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "901.485, 1298.42, 2632.13, 7424.1, 27344.2", \
            "975.79, 1316.94, 2631.14, 7424.77, 27344.1", \
            "2503.33, 2659.33, 3219.53, 7423.97, 27343.6", \
            "8617.8, 9088.73, 9763.97, 10731.6, 27343.8", \
            "25856.6, 27348.9, 29418.7, 31085.5, 35197" \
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
            "0.000586816, 0.000708311, 0.00111043, 0.00255217, 0.00855246", \
            "0.000578385, 0.000700532, 0.00110473, 0.00254966, 0.00855199", \
            "0.000572193, 0.000694097, 0.00109828, 0.00254463, 0.00854972", \
            "0.000566135, 0.000688046, 0.00109165, 0.0025377, 0.00854472", \
            "0.000565449, 0.000686447, 0.0010888, 0.00253283, 0.00853879" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.62467e-05, -9.31795e-05, -0.000492098, -0.0019315, -0.00793142", \
            "1.76575e-05, -0.000100272, -0.000496691, -0.00193375, -0.0079325", \
            "1.02848e-05, -0.00010765, -0.000502949, -0.00193718, -0.0079337", \
            "5.96732e-06, -0.000112939, -0.000509724, -0.00194371, -0.00793693", \
            "1.61775e-05, -0.000104938, -0.00050646, -0.00194615, -0.00794141" \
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
            "4408.07, 5876.81, 10711.2, 28009.8, 99997.9", \
            "6673.01, 8148.62, 13009.9, 30351.1, 102367", \
            "12581.6, 14040.9, 18887, 36239.5, 108290", \
            "29503, 32726.4, 39648.4, 57031.4, 129069", \
            "61473.5, 69761.3, 86866.4, 116172, 188635" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3796.16, 5594.68, 11604.4, 33239.8, 123383", \
            "3797.85, 5594.56, 11604.4, 33239.8, 123383", \
            "4354.65, 5808.94, 11604.6, 33239.8, 123383", \
            "11116.1, 12038.5, 14820.7, 33263.4, 123383", \
            "30029.4, 31946.9, 35716.2, 44724.2, 123383" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1471.81, 1773.6, 2768.44, 6334.68, 21182.1", \
            "4213.18, 4517.45, 5518.51, 9090.73, 23941", \
            "10193.6, 10946.5, 12403.2, 15983.3, 30838.8", \
            "25217.4, 27756.6, 32657, 39931, 54988.1", \
            "52777.1, 60136.2, 74586.8, 96274.4, 123978" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "836.129, 1233.28, 2559.69, 7336.58, 27234.8", \
            "977.24, 1284.97, 2559.78, 7335.97, 27234.6", \
            "2726.21, 2832, 3260.76, 7337.22, 27234.2", \
            "9479.54, 9741, 10128.2, 10827.8, 27234.6", \
            "28030.2, 29097.1, 30458.6, 31503.1, 35236.6" \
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
            "0.000568238, 0.000690163, 0.00109275, 0.00253484, 0.00853527", \
            "0.000558219, 0.000680841, 0.00108591, 0.00253168, 0.0085345", \
            "0.000551572, 0.000673737, 0.00107851, 0.00252588, 0.0085319", \
            "0.00054833, 0.000669553, 0.00107233, 0.00251845, 0.00852632", \
            "0.000560016, 0.000678364, 0.00107637, 0.00251629, 0.00852055" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-7.52675e-05, -0.000193717, -0.000591938, -0.00203078, -0.00803047", \
            "-8.56454e-05, -0.000202224, -0.000597022, -0.00203281, -0.00803109", \
            "-9.3261e-05, -0.000210263, -0.000604257, -0.00203681, -0.0080324", \
            "-9.63917e-05, -0.00021509, -0.000611392, -0.00204442, -0.00803622", \
            "-8.35545e-05, -0.000205375, -0.000607573, -0.00204737, -0.00804172" \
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
      capacitance : 0.00304964;
      rise_capacitance : 0.00304948;
      fall_capacitance : 0.0030498;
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
      capacitance : 0.00288835;
      rise_capacitance : 0.00297155;
      fall_capacitance : 0.00280515;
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
            "7568.76, 8185.46, 10465.1, 19044.1, 55440.9", \
            "10061.4, 10733.8, 13098.3, 21831.1, 58386.9", \
            "17106.9, 17768.3, 20106.7, 28835.8, 65496.5", \
            "40499.9, 40935.8, 42855.9, 51206.2, 87765.1", \
            "100889, 100989, 102124, 109594, 146312" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4758.89, 5698.07, 8837.77, 20148.3, 67274.6", \
            "4758.85, 5698.11, 8837.85, 20148.2, 67274.6", \
            "4758.99, 5698.19, 8837.93, 20148.2, 67274.6", \
            "4752.46, 5693.38, 8828.64, 20149, 67274.5", \
            "4948.13, 5888.43, 9015.3, 20251.4, 67276.9" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "34780.2, 29614.2, 15619.9, 13997.9, 29682.8", \
            "37289.4, 33662, 21399.3, 17636, 32743", \
            "41755.5, 38096.4, 28334.5, 25517.4, 40476", \
            "62123.8, 59150.6, 53373.7, 52501.1, 67508.1", \
            "133910, 132647, 130495, 130637, 144751" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2227.17, 2625.93, 3950.78, 8749.33, 28774", \
            "2227.64, 2623.2, 3951.5, 8750.91, 28773.3", \
            "2227.82, 2622.88, 3950.78, 8751.55, 28773.8", \
            "2228.03, 2623.37, 3950.76, 8747.98, 28773.4", \
            "2229.04, 2623.08, 3948.14, 8747.01, 28773.3" \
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
            "0.0022501, 0.00213882, 0.00227556, 0.00374459, 0.0108787", \
            "0.0020013, 0.00199082, 0.00225441, 0.00382998, 0.0110227", \
            "0.00257696, 0.00256906, 0.00281691, 0.00437038, 0.0115809", \
            "0.00480991, 0.00470484, 0.00476343, 0.00613115, 0.0132715", \
            "0.00953326, 0.00936369, 0.00921501, 0.0102875, 0.017345" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0254191, 0.021001, 0.00917235, 0.00392928, -0.00122956", \
            "0.0253344, 0.0221146, 0.0115556, 0.00469461, -0.000896565", \
            "0.023744, 0.0205283, 0.0119151, 0.00575571, 4.27074e-05", \
            "0.0219552, 0.0193144, 0.0137774, 0.0090444, 0.00333808", \
            "0.0273601, 0.0260362, 0.0232118, 0.0191883, 0.0129026" \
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
      capacitance : 0.0067397;
      rise_capacitance : 0.00677333;
      fall_capacitance : 0.00670607;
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
            "14961.1, 16531.9, 22069.7, 42750.6, 129835", \
            "17151.7, 18843.2, 24570.1, 45417.3, 132586", \
            "23275.4, 25034.1, 30904.4, 51955.1, 139279", \
            "47696.5, 49506.8, 55472.3, 76682.7, 164259", \
            "116672, 119479, 126780, 148937, 237074" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "8807.24, 10630.8, 16726.9, 38745.2, 130680", \
            "8830.69, 10654.9, 16753.5, 38773.6, 130704", \
            "8846.35, 10671.7, 16770.6, 38792.5, 130722", \
            "8860.44, 10688, 16789.8, 38812.5, 130741", \
            "12738.7, 13790.2, 17966.4, 38829.8, 130758" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6855.62, 7631.11, 10265.8, 19893.5, 60206.1", \
            "9489.88, 10298.7, 12986.9, 22659.4, 62994.8", \
            "16373.5, 17208.6, 19952.1, 29691.5, 70068.9", \
            "41526.7, 42467.6, 45416.4, 55402.4, 95942.4", \
            "106190, 108898, 115492, 128643, 170248" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4218.4, 5082.56, 7970.22, 18401.7, 61939", \
            "4222.26, 5084.95, 7974.18, 18406.4, 61944.6", \
            "4221.62, 5084.28, 7976.07, 18409.3, 61948.7", \
            "4733.04, 5377.08, 7979.8, 18412.1, 61952.2", \
            "10852.1, 11465.7, 13108.1, 19338.3, 61955.1" \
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
            "0.00198921, 0.00213123, 0.00264978, 0.00462922, 0.0130042", \
            "0.00191976, 0.00207785, 0.00262081, 0.00462006, 0.0130045", \
            "0.00185001, 0.00201742, 0.00257962, 0.00460459, 0.0130076", \
            "0.0020331, 0.00220786, 0.00278348, 0.00482944, 0.0132633", \
            "0.00261201, 0.00283728, 0.003526, 0.00570943, 0.0142205" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("1000, 5000, 15000, 50000, 150000");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000784023, 0.000695086, 0.000417394, -0.000534654, -0.00444098", \
            "0.000743374, 0.000663552, 0.000400005, -0.000540732, -0.00444181", \
            "0.000738799, 0.000666942, 0.000418932, -0.000503771, -0.00439442", \
            "0.00106269, 0.00102291, 0.000839303, -1.05216e-05, -0.00385552", \
            "0.0016948, 0.00173721, 0.00176896, 0.00133543, -0.00217417" \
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
