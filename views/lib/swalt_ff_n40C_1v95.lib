/* SWALT standard cells, corner ff_n40C_1v95: SKY130 ff models, -40 C, 1.95 V.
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
 * Limits: default_max_* are the spec's [limits] for the block corners (1.5 ns,
 *   0.1 pF, fanout 8); times as characterisation/char.py writes them (time scale 1).
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance (0.005, 0.02, 0.07, 0.25, 1 of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads 0.05 and 0.1 pF, cut to 2 digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew 0.15 ns; for a cell that does not
 *   switch, at input slew 1.5 ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus 12 ns (swalt_edge_hold_ns), after which the output is within
 *   0.1 % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_ff_n40C_1v95) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);
  define (swalt_static, cell, string);
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : 12;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.000484924;
    leakage_power () {
      when : "!A";
      value : 1.86871e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000969661;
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
      capacitance : 0.00438196;
      rise_capacitance : 0.00438201;
      fall_capacitance : 0.00438192;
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
            "0.0287246, 0.0401013, 0.0744033, 0.19071, 0.668913", \
            "0.0464364, 0.0567965, 0.0904186, 0.207857, 0.687572", \
            "0.0838448, 0.1005, 0.137905, 0.254327, 0.734907", \
            "0.16907, 0.201548, 0.274987, 0.424656, 0.903766", \
            "0.352545, 0.406486, 0.536338, 0.812957, 1.39371" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0207832, 0.0342265, 0.079125, 0.240503, 0.912789", \
            "0.0220623, 0.0341917, 0.0791115, 0.240505, 0.912793", \
            "0.039147, 0.0510492, 0.0846058, 0.240504, 0.912795", \
            "0.0766487, 0.0985171, 0.146743, 0.267474, 0.912795", \
            "0.136087, 0.176554, 0.268342, 0.449072, 0.966115" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0131746, 0.0167264, 0.0274427, 0.0646413, 0.218795", \
            "0.0219059, 0.0280812, 0.0418947, 0.0793631, 0.233646", \
            "0.026187, 0.0375692, 0.0631716, 0.115989, 0.270872", \
            "0.0102707, 0.0323057, 0.0823858, 0.185457, 0.401442", \
            "-0.0815172, -0.0421847, 0.0480615, 0.237104, 0.631457" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00628307, 0.0103687, 0.0238145, 0.0719406, 0.27215", \
            "0.0122433, 0.0162798, 0.0266981, 0.0719175, 0.272164", \
            "0.0245011, 0.0312071, 0.046843, 0.0841115, 0.272164", \
            "0.0532882, 0.066542, 0.0958113, 0.156616, 0.310123", \
            "0.109443, 0.133761, 0.187639, 0.297187, 0.530013" \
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
            "0.0134423, 0.0168154, 0.0270493, 0.0617692, 0.204565", \
            "0.0128125, 0.0158841, 0.0259248, 0.0610247, 0.204305", \
            "0.0128066, 0.0157132, 0.0254311, 0.060238, 0.203805", \
            "0.0135163, 0.0162907, 0.0256855, 0.0599068, 0.203037", \
            "0.0162322, 0.0187914, 0.0277787, 0.0612379, 0.203183" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00395818, -0.00650565, -0.015746, -0.0498503, -0.192405", \
            "-0.00480338, -0.00731565, -0.0162606, -0.050048, -0.192462", \
            "-0.00513143, -0.0078157, -0.0168604, -0.0504104, -0.19258", \
            "-0.00463879, -0.00755614, -0.0170533, -0.0509067, -0.192854", \
            "-0.00193729, -0.00515053, -0.0153026, -0.0501955, -0.192882" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 0.00145477;
    leakage_power () {
      when : "!A";
      value : 0.00193951;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000970035;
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
      capacitance : 0.00486747;
      rise_capacitance : 0.00486731;
      fall_capacitance : 0.00486763;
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
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0657469, 0.072067, 0.0906825, 0.150839, 0.392108", \
            "0.0800292, 0.0863044, 0.104719, 0.164877, 0.406598", \
            "0.109494, 0.115776, 0.134293, 0.194483, 0.437079", \
            "0.150792, 0.157826, 0.177063, 0.237454, 0.480937", \
            "0.152926, 0.162965, 0.187061, 0.249128, 0.491378" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0208498, 0.0274982, 0.049995, 0.132552, 0.478324", \
            "0.0208559, 0.0275061, 0.0500118, 0.132557, 0.478323", \
            "0.0220611, 0.0287471, 0.0508331, 0.132658, 0.478316", \
            "0.0283742, 0.0341193, 0.0543091, 0.134112, 0.479082", \
            "0.0438131, 0.0498569, 0.0671423, 0.138416, 0.479999" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.108339, 0.113468, 0.126059, 0.155519, 0.241958", \
            "0.124158, 0.129167, 0.141595, 0.171031, 0.257515", \
            "0.171633, 0.176591, 0.188891, 0.218282, 0.304858", \
            "0.319539, 0.325771, 0.340743, 0.373582, 0.46306", \
            "0.599088, 0.607849, 0.629516, 0.675452, 0.777356" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0200324, 0.0228047, 0.0307564, 0.0559391, 0.155508", \
            "0.020035, 0.0228111, 0.0307594, 0.0559234, 0.155501", \
            "0.0200617, 0.0228625, 0.0308587, 0.0559695, 0.155482", \
            "0.0292733, 0.0322332, 0.0397338, 0.0623525, 0.158102", \
            "0.0498234, 0.0540001, 0.0643803, 0.0876237, 0.172751" \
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
            "0.0232365, 0.0265051, 0.0369423, 0.0722211, 0.215014", \
            "0.0226248, 0.0258613, 0.0361651, 0.0714477, 0.21452", \
            "0.0215698, 0.0246703, 0.0347661, 0.070027, 0.213638", \
            "0.0211039, 0.0240754, 0.033942, 0.0689734, 0.212784", \
            "0.0229887, 0.0258497, 0.0354553, 0.0701398, 0.213787" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.040557, 0.0380575, 0.0294124, -0.0038461, -0.146124", \
            "0.0393657, 0.0368246, 0.0281144, -0.00510867, -0.14733", \
            "0.0387182, 0.0361216, 0.0272814, -0.00592027, -0.147946", \
            "0.0387398, 0.0359816, 0.0268577, -0.00642728, -0.148009", \
            "0.0414898, 0.0384592, 0.0288871, -0.00483273, -0.146349" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 0.000484922;
    leakage_power () {
      when : "!A&!B";
      value : 2.74844e-08;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.86871e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.51862e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00193932;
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
      capacitance : 0.00449492;
      rise_capacitance : 0.00449521;
      fall_capacitance : 0.00449463;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00436256;
      rise_capacitance : 0.00438202;
      fall_capacitance : 0.00434311;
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
            "0.0353144, 0.0468512, 0.0814953, 0.198592, 0.680095", \
            "0.0516925, 0.0623402, 0.0968618, 0.215818, 0.698978", \
            "0.0919951, 0.10711, 0.143294, 0.261523, 0.746249", \
            "0.183551, 0.21315, 0.283126, 0.430558, 0.914251", \
            "0.373819, 0.424163, 0.549119, 0.821659, 1.40255" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0263095, 0.0398913, 0.0851011, 0.247669, 0.924895", \
            "0.0266841, 0.0398572, 0.0851325, 0.247675, 0.924895", \
            "0.0441936, 0.0543517, 0.089467, 0.247666, 0.924894", \
            "0.0865983, 0.106084, 0.15173, 0.27302, 0.924895", \
            "0.155674, 0.192346, 0.278658, 0.455404, 0.976479" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.019937, 0.0251656, 0.041581, 0.0991615, 0.337976", \
            "0.0307608, 0.037565, 0.0547324, 0.112763, 0.351793", \
            "0.0400275, 0.0522037, 0.0815038, 0.147225, 0.386542", \
            "0.03356, 0.0565706, 0.112276, 0.233584, 0.508803", \
            "-0.0420077, -0.00207676, 0.0956439, 0.312451, 0.785279" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0135427, 0.0200394, 0.0414822, 0.117781, 0.434927", \
            "0.0184893, 0.0234257, 0.0420568, 0.117769, 0.434925", \
            "0.0319795, 0.0399084, 0.0607052, 0.122839, 0.434932", \
            "0.0660947, 0.0806335, 0.115081, 0.193739, 0.450836", \
            "0.12992, 0.155754, 0.217396, 0.35014, 0.656725" \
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
            "0.0151382, 0.0185619, 0.0288377, 0.0635547, 0.20634", \
            "0.0141315, 0.0172853, 0.0275474, 0.0628697, 0.206181", \
            "0.0139606, 0.0169038, 0.0267362, 0.061862, 0.205682", \
            "0.0145463, 0.0173436, 0.0267914, 0.0611603, 0.204689", \
            "0.0170589, 0.0196709, 0.0287122, 0.0622489, 0.204426" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00252296, -0.00516038, -0.0144511, -0.0485654, -0.191121", \
            "-0.00341014, -0.00595973, -0.0149534, -0.048762, -0.191177", \
            "-0.00384995, -0.00652733, -0.0155758, -0.0491336, -0.191299", \
            "-0.00351936, -0.00640127, -0.0158567, -0.0496754, -0.191595", \
            "-0.00110367, -0.0042531, -0.0143018, -0.0490964, -0.191705" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0534188, 0.0641759, 0.0983752, 0.217854, 0.711525", \
            "0.0696795, 0.0804748, 0.115143, 0.235684, 0.730178", \
            "0.11666, 0.127971, 0.162062, 0.282563, 0.777976", \
            "0.234036, 0.256027, 0.314229, 0.452168, 0.94704", \
            "0.463373, 0.502142, 0.607412, 0.85947, 1.43533" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0414427, 0.0552947, 0.1015, 0.267973, 0.961657", \
            "0.0413303, 0.0552822, 0.101503, 0.267969, 0.961657", \
            "0.0515574, 0.0624715, 0.103108, 0.267973, 0.961658", \
            "0.099707, 0.116661, 0.15995, 0.288084, 0.961659", \
            "0.181282, 0.213443, 0.292927, 0.466549, 1.00739" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0256594, 0.0308215, 0.0471278, 0.104635, 0.343424", \
            "0.0353712, 0.0414866, 0.058571, 0.11649, 0.355458", \
            "0.046197, 0.0557909, 0.0800659, 0.143417, 0.382918", \
            "0.0436257, 0.0627164, 0.109494, 0.213134, 0.4781", \
            "-0.0316218, 0.00455034, 0.092297, 0.283048, 0.696039" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0139066, 0.0202846, 0.0415632, 0.117781, 0.43493", \
            "0.0164737, 0.0220328, 0.0420334, 0.117787, 0.434932", \
            "0.0285747, 0.0349401, 0.0538837, 0.121213, 0.434928", \
            "0.0633031, 0.0734477, 0.100215, 0.170661, 0.445823", \
            "0.136112, 0.152236, 0.196205, 0.302476, 0.587372" \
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
            "0.0220406, 0.0250178, 0.034712, 0.0690882, 0.21174", \
            "0.0210788, 0.0240707, 0.0339163, 0.0686262, 0.211532", \
            "0.0207244, 0.0236334, 0.0333336, 0.0680482, 0.211246", \
            "0.0211249, 0.0239408, 0.0333941, 0.0676747, 0.210739", \
            "0.0233977, 0.0260949, 0.0352335, 0.068812, 0.210854" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00247499, -0.00518921, -0.0145535, -0.0487021, -0.191269", \
            "-0.00326504, -0.00585585, -0.0149494, -0.0488539, -0.191311", \
            "-0.00378096, -0.00644528, -0.0155201, -0.0491705, -0.191412", \
            "-0.0038784, -0.00667204, -0.0159913, -0.0497295, -0.191687", \
            "-0.00244429, -0.00544722, -0.0151935, -0.0495694, -0.191897" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 0.000488492;
    leakage_power () {
      when : "!A&!B";
      value : 3.73665e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000969661;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.42984e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.000969633;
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
      capacitance : 0.00453485;
      rise_capacitance : 0.00453503;
      fall_capacitance : 0.00453466;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00452574;
      rise_capacitance : 0.00452605;
      fall_capacitance : 0.00452543;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.084;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0727791, 0.0907121, 0.146996, 0.340299, 1.13525", \
            "0.087201, 0.104221, 0.159739, 0.35482, 1.15254", \
            "0.125248, 0.14282, 0.197387, 0.391026, 1.19012", \
            "0.217678, 0.245314, 0.318907, 0.522674, 1.32044", \
            "0.412612, 0.459814, 0.580444, 0.866898, 1.70226" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0529194, 0.0745846, 0.146364, 0.403775, 1.4752", \
            "0.0530132, 0.0745978, 0.146361, 0.403764, 1.4752", \
            "0.059282, 0.0785867, 0.146638, 0.403775, 1.4752", \
            "0.097602, 0.117901, 0.181461, 0.41163, 1.4752", \
            "0.180129, 0.208646, 0.288391, 0.519073, 1.48836" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0175125, 0.0207499, 0.0304976, 0.0627275, 0.192999", \
            "0.030884, 0.0348678, 0.0451513, 0.0772532, 0.207564", \
            "0.0446679, 0.0517677, 0.070241, 0.113822, 0.244757", \
            "0.0480463, 0.061578, 0.0974055, 0.181947, 0.373372", \
            "-0.0135248, 0.0106485, 0.0753827, 0.230715, 0.58094" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0119528, 0.0154055, 0.026676, 0.0669929, 0.23604", \
            "0.0164399, 0.0193376, 0.0283451, 0.0668882, 0.236043", \
            "0.0296659, 0.034537, 0.0472124, 0.0793436, 0.236044", \
            "0.0616968, 0.0711131, 0.094671, 0.148246, 0.281677", \
            "0.122572, 0.14059, 0.184927, 0.281672, 0.493516" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0192973, 0.0219866, 0.0304643, 0.0596218, 0.179586", \
            "0.0185807, 0.0211263, 0.0294873, 0.0589279, 0.179326", \
            "0.0183129, 0.0208048, 0.0290085, 0.0582282, 0.178846", \
            "0.0181859, 0.020624, 0.02872, 0.057721, 0.178078", \
            "0.0195985, 0.021858, 0.0296014, 0.0580834, 0.177826" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "-0.000642213, -0.00302186, -0.0109856, -0.0397162, -0.159489", \
            "-0.00124461, -0.00356246, -0.0114113, -0.0400314, -0.159749", \
            "-0.00180726, -0.00410409, -0.011863, -0.0403061, -0.159887", \
            "-0.00185981, -0.00424991, -0.0121656, -0.0406419, -0.160057", \
            "2.89963e-05, -0.0025078, -0.010812, -0.0399956, -0.159919" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0563452, 0.074736, 0.131605, 0.325306, 1.12042", \
            "0.0686867, 0.0858898, 0.141879, 0.337649, 1.13587", \
            "0.111416, 0.129356, 0.183412, 0.377322, 1.17705", \
            "0.2137, 0.24697, 0.330153, 0.532255, 1.32876", \
            "0.423042, 0.477128, 0.618015, 0.945634, 1.77799" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0529131, 0.0745436, 0.146347, 0.403769, 1.4752", \
            "0.0524693, 0.0744059, 0.146335, 0.403775, 1.4752", \
            "0.0636408, 0.0807269, 0.146324, 0.40377, 1.4752", \
            "0.107, 0.13248, 0.197914, 0.411655, 1.4752", \
            "0.178508, 0.221255, 0.327892, 0.570779, 1.48522" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0151846, 0.0181084, 0.0271473, 0.058515, 0.188241", \
            "0.0254566, 0.0302173, 0.0417344, 0.0734013, 0.203268", \
            "0.0318585, 0.0408263, 0.0624312, 0.109207, 0.24054", \
            "0.0188471, 0.0364281, 0.0792413, 0.171576, 0.368446", \
            "-0.0717426, -0.0396341, 0.0386269, 0.209158, 0.571008" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0075696, 0.0110066, 0.0224273, 0.0631952, 0.232662", \
            "0.0130647, 0.0163429, 0.025243, 0.0631904, 0.232656", \
            "0.0259666, 0.0312151, 0.044495, 0.0770522, 0.232666", \
            "0.0573376, 0.0676314, 0.0922063, 0.146242, 0.279635", \
            "0.119457, 0.138521, 0.183687, 0.280431, 0.491916" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "0.0155134, 0.018272, 0.0268391, 0.0560568, 0.176044", \
            "0.0147205, 0.0172972, 0.0257335, 0.0552819, 0.175757", \
            "0.0145958, 0.0170525, 0.0252398, 0.0545101, 0.175226", \
            "0.0151493, 0.017501, 0.0254156, 0.0541946, 0.174458", \
            "0.0173812, 0.0196037, 0.0272306, 0.0553772, 0.174595" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00042, 0.00168, 0.00588, 0.021, 0.084");
          values ( \
            "-0.00325029, -0.00543139, -0.0131831, -0.0417969, -0.161528", \
            "-0.00392324, -0.00601699, -0.0134771, -0.0417778, -0.161354", \
            "-0.00446493, -0.00664677, -0.0140963, -0.0420986, -0.161411", \
            "-0.00432232, -0.00671343, -0.0145584, -0.0427198, -0.161698", \
            "-0.00213875, -0.00475904, -0.0131797, -0.0423292, -0.161858" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at ff_n40C_1v95: stuck: window wider than the supply, unbounded in the sweeps at 1.95 V: both levels of X hold for every A from 0 to 1.95 V (A thresholds: up 2.46 V, down none down to -1.95 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, unbounded in the sweeps at 1.95 V: both levels of X hold for every A from 0 to 1.95 V (A thresholds: up 2.46 V, down none down to -1.95 V)";
    cell_leakage_power : 313387;
    leakage_power () {
      when : "!A&!X";
      value : 0.000970782;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 320380;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 0.00581816;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 933170;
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
      capacitance : 0.00433272;
      rise_capacitance : 0.0043327;
      fall_capacitance : 0.00433274;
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
    /* does not switch at ff_n40C_1v95: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.95 V; A thresholds: up 1.25 V, down none down to -1.95 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.95 V; A thresholds: up 1.25 V, down none down to -1.95 V)";
    cell_leakage_power : 104637;
    leakage_power () {
      when : "!A&!X";
      value : 0.000970035;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 313911;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00193951;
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
      capacitance : 0.00419292;
      rise_capacitance : 0.00440683;
      fall_capacitance : 0.003979;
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
  cell (swalt_tist_k1o5) {
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
    cell_leakage_power : 0.00339447;
    leakage_power () {
      when : "!A";
      value : 0.000970782;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00581816;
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
      capacitance : 0.0219878;
      rise_capacitance : 0.0219878;
      fall_capacitance : 0.0219878;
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
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.115125, 0.126415, 0.160522, 0.278043, 0.775924", \
            "0.119779, 0.131171, 0.167169, 0.289126, 0.789152", \
            "0.132672, 0.144038, 0.180367, 0.305042, 0.80846", \
            "0.159528, 0.170444, 0.206098, 0.330669, 0.83799", \
            "0.180863, 0.191909, 0.227864, 0.353801, 0.866119" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0771872, 0.0905584, 0.135152, 0.296005, 0.966584", \
            "0.0771838, 0.0905613, 0.135145, 0.295993, 0.966582", \
            "0.0771002, 0.0905828, 0.135532, 0.295993, 0.966581", \
            "0.0776147, 0.0906955, 0.134561, 0.294651, 0.966658", \
            "0.0803967, 0.093385, 0.137197, 0.296997, 0.9655" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.129301, 0.132781, 0.144857, 0.193208, 0.400954", \
            "0.150261, 0.154081, 0.166564, 0.214613, 0.421778", \
            "0.212946, 0.217685, 0.23226, 0.281838, 0.488489", \
            "0.455142, 0.460408, 0.476626, 0.52916, 0.736429", \
            "1.12407, 1.13046, 1.14947, 1.20777, 1.42316" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0347494, 0.0391495, 0.0537119, 0.105217, 0.320824", \
            "0.0347078, 0.0391791, 0.0536883, 0.105208, 0.320838", \
            "0.0347225, 0.039169, 0.0536908, 0.105187, 0.320835", \
            "0.0349224, 0.039366, 0.0538234, 0.105241, 0.320827", \
            "0.0379518, 0.0423144, 0.0566511, 0.107592, 0.32106" \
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
            "0.0424769, 0.0466539, 0.0587902, 0.102873, 0.298414", \
            "0.035449, 0.0398911, 0.0537508, 0.100903, 0.297598", \
            "0.036326, 0.0407501, 0.0550494, 0.104116, 0.302674", \
            "0.0514516, 0.0557981, 0.0700037, 0.119683, 0.320507", \
            "0.092974, 0.0974412, 0.111844, 0.161914, 0.365" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.177085, 0.174686, 0.168037, 0.154246, 0.112996", \
            "0.18059, 0.178632, 0.172524, 0.158272, 0.116201", \
            "0.201187, 0.200469, 0.197194, 0.185008, 0.142193", \
            "0.303617, 0.30363, 0.302673, 0.294762, 0.253027", \
            "0.58366, 0.584727, 0.586444, 0.584329, 0.552176" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.00146903;
    leakage_power () {
      when : "!A";
      value : 0.00193948;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00099858;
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
      capacitance : 0.00957441;
      rise_capacitance : 0.00961718;
      fall_capacitance : 0.00953164;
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
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.225955, 0.248348, 0.313207, 0.533349, 1.45914", \
            "0.206117, 0.229623, 0.30279, 0.540429, 1.47833", \
            "0.24675, 0.268354, 0.338437, 0.579116, 1.53", \
            "0.46919, 0.491385, 0.561146, 0.797818, 1.75191", \
            "1.10943, 1.1398, 1.22687, 1.47647, 2.43121" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.121674, 0.142176, 0.210597, 0.457536, 1.48783", \
            "0.123031, 0.143488, 0.21186, 0.458573, 1.48834", \
            "0.124114, 0.144506, 0.212776, 0.459311, 1.48891", \
            "0.125291, 0.145033, 0.213456, 0.459916, 1.4894", \
            "0.156606, 0.175206, 0.231334, 0.46027, 1.48976" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.0686256, 0.0735369, 0.0893917, 0.146594, 0.388096", \
            "0.0889, 0.094279, 0.111133, 0.169407, 0.411537", \
            "0.150464, 0.156647, 0.175306, 0.235763, 0.479103", \
            "0.349524, 0.360352, 0.38957, 0.462562, 0.713445", \
            "0.856549, 0.873676, 0.923065, 1.05057, 1.36452" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.0343647, 0.039489, 0.0566918, 0.119116, 0.381669", \
            "0.0350392, 0.0402103, 0.0575486, 0.120122, 0.382622", \
            "0.0352303, 0.0404377, 0.0578204, 0.120471, 0.382992", \
            "0.0440872, 0.0490268, 0.0646731, 0.121234, 0.38317", \
            "0.0546291, 0.0615094, 0.0829952, 0.149733, 0.386933" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.058584, 0.062598, 0.0737706, 0.111599, 0.272621", \
            "0.0482824, 0.0526142, 0.0658783, 0.107854, 0.271589", \
            "0.0460301, 0.049958, 0.0626074, 0.105447, 0.272169", \
            "0.058415, 0.0626023, 0.0754358, 0.117713, 0.2854", \
            "0.0990392, 0.104065, 0.119301, 0.165233, 0.33383" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0004, 0.0016, 0.0056, 0.02, 0.08");
          values ( \
            "0.0277074, 0.0264717, 0.0222618, 0.0083745, -0.0455328", \
            "0.0313579, 0.0304925, 0.0269952, 0.013661, -0.0400426", \
            "0.0516565, 0.0515128, 0.0495971, 0.0380187, -0.0149447", \
            "0.113869, 0.116392, 0.121056, 0.119558, 0.0729607", \
            "0.271872, 0.276794, 0.289892, 0.31382, 0.30843" \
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
    cell_leakage_power : 0.00387951;
    leakage_power () {
      when : "!EN";
      value : 0.00387951;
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
      capacitance : 0.00699915;
      rise_capacitance : 0.00704935;
      fall_capacitance : 0.00694894;
      max_transition : 1.5;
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
    cell_leakage_power : 0.00290954;
    leakage_power () {
      when : "!EN";
      value : 0.00290954;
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
      capacitance : 0.00752271;
      rise_capacitance : 0.00756699;
      fall_capacitance : 0.00747843;
      max_transition : 1.5;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
