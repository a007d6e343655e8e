/* SWALT standard cells, corner ss_100C_1v60: SKY130 ss models, 100 C, 1.6 V.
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
library (swalt_ss_100C_1v60) {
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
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
    cell_leakage_power : 0.00607257;
    leakage_power () {
      when : "!A";
      value : 0.00481528;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00732986;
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
      capacitance : 0.00421484;
      rise_capacitance : 0.00421566;
      fall_capacitance : 0.00421402;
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
            "0.0495801, 0.067554, 0.121946, 0.310408, 1.09081", \
            "0.0646367, 0.0821381, 0.13755, 0.328093, 1.10971", \
            "0.109226, 0.12871, 0.182868, 0.373936, 1.15728", \
            "0.206788, 0.247795, 0.33963, 0.541112, 1.32509", \
            "0.376564, 0.453486, 0.630547, 0.987317, 1.81008" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0378888, 0.0595469, 0.1322, 0.393827, 1.48405", \
            "0.0378098, 0.0595579, 0.1322, 0.393833, 1.48405", \
            "0.0513381, 0.0668819, 0.132199, 0.393824, 1.48405", \
            "0.106656, 0.131705, 0.189233, 0.400412, 1.48405", \
            "0.205733, 0.25517, 0.362246, 0.578106, 1.49042" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0238497, 0.0306663, 0.0516944, 0.125501, 0.431879", \
            "0.0397748, 0.0470053, 0.068626, 0.142906, 0.449471", \
            "0.0639436, 0.0782349, 0.110223, 0.186552, 0.49346", \
            "0.0999284, 0.12941, 0.195637, 0.328466, 0.64774", \
            "0.121194, 0.178042, 0.306394, 0.563393, 1.07485" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.014266, 0.0224092, 0.0496372, 0.147576, 0.555421", \
            "0.0165393, 0.0232902, 0.0496019, 0.147553, 0.555427", \
            "0.0330769, 0.0415102, 0.0621038, 0.147944, 0.555428", \
            "0.0749493, 0.0910069, 0.127289, 0.206705, 0.556483", \
            "0.159193, 0.190906, 0.259241, 0.395857, 0.706144" \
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
            "0.00981833, 0.0120122, 0.0186871, 0.041865, 0.137913", \
            "0.00922689, 0.0113636, 0.0181847, 0.0416414, 0.137848", \
            "0.00902717, 0.0110494, 0.0177279, 0.0412656, 0.137702", \
            "0.00916495, 0.0110885, 0.0175374, 0.0408163, 0.137349", \
            "0.0100338, 0.0118599, 0.0180904, 0.0409518, 0.137049" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00206699, -0.00384432, -0.0101303, -0.0331222, -0.129106", \
            "-0.00262663, -0.0043049, -0.0103782, -0.0332104, -0.129132", \
            "-0.00300364, -0.00474169, -0.0107585, -0.0333912, -0.129185", \
            "-0.00303139, -0.00491187, -0.0111422, -0.0337566, -0.129334", \
            "-0.00221854, -0.00423841, -0.0107874, -0.0338485, -0.129518" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 0.0137987;
    leakage_power () {
      when : "!A";
      value : 0.0147127;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0128847;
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
      capacitance : 0.00470084;
      rise_capacitance : 0.00470022;
      fall_capacitance : 0.00470147;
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
            "0.124351, 0.135166, 0.16652, 0.265379, 0.658618", \
            "0.141024, 0.151827, 0.183117, 0.282195, 0.675691", \
            "0.183584, 0.194174, 0.224947, 0.323835, 0.718451", \
            "0.294532, 0.305891, 0.337856, 0.437782, 0.833471", \
            "0.454626, 0.469232, 0.506262, 0.608977, 1.0056" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0387562, 0.0493389, 0.0848489, 0.216307, 0.770344", \
            "0.0387625, 0.0493306, 0.084857, 0.216306, 0.770343", \
            "0.0388606, 0.0494621, 0.0849742, 0.216312, 0.770344", \
            "0.0452583, 0.0554243, 0.089483, 0.218182, 0.770351", \
            "0.0657425, 0.0750125, 0.105016, 0.225004, 0.773278" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.19734, 0.206363, 0.229234, 0.284356, 0.451334", \
            "0.212253, 0.22121, 0.244055, 0.299315, 0.466387", \
            "0.257333, 0.266209, 0.28885, 0.344019, 0.511183", \
            "0.423211, 0.432229, 0.454999, 0.510594, 0.678481", \
            "0.756815, 0.769846, 0.801292, 0.869603, 1.04956" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0367914, 0.0421571, 0.0579182, 0.107394, 0.306323", \
            "0.0368089, 0.0421458, 0.0579118, 0.107381, 0.306325", \
            "0.0368302, 0.0421716, 0.0579682, 0.107404, 0.30632", \
            "0.0400653, 0.0450972, 0.0601048, 0.108468, 0.306505", \
            "0.0682534, 0.074071, 0.0890711, 0.132818, 0.320099" \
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
            "0.0167358, 0.0189544, 0.0260484, 0.0499276, 0.14618", \
            "0.0164392, 0.0186529, 0.0257284, 0.049662, 0.145977", \
            "0.0158909, 0.0180495, 0.0249852, 0.0488759, 0.145483", \
            "0.0151444, 0.017208, 0.0239734, 0.0477423, 0.144652", \
            "0.0154306, 0.0174087, 0.0240059, 0.0475523, 0.144448" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.027585, 0.0259237, 0.0201695, -0.00207702, -0.0977586", \
            "0.0269994, 0.025328, 0.0195712, -0.00263428, -0.098296", \
            "0.0264845, 0.0247954, 0.0189839, -0.00322386, -0.0988204", \
            "0.0260322, 0.0242599, 0.0182802, -0.00395359, -0.0992441", \
            "0.0265818, 0.0246928, 0.0184813, -0.00396497, -0.099067" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 0.00631864;
    leakage_power () {
      when : "!A&!B";
      value : 0.00402593;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00481528;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00653588;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00989744;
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
      capacitance : 0.00432746;
      rise_capacitance : 0.00432708;
      fall_capacitance : 0.00432784;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0041987;
      rise_capacitance : 0.00421719;
      fall_capacitance : 0.00418021;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.096;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0599447, 0.0769777, 0.129248, 0.310987, 1.06357", \
            "0.0739882, 0.0912026, 0.145282, 0.329374, 1.08319", \
            "0.11923, 0.136305, 0.189479, 0.375028, 1.1309", \
            "0.225441, 0.261384, 0.346344, 0.540651, 1.29835", \
            "0.408753, 0.476878, 0.640931, 0.983979, 1.78174" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0465906, 0.067629, 0.137701, 0.390066, 1.44164", \
            "0.0465533, 0.0676127, 0.137692, 0.390064, 1.44164", \
            "0.0565452, 0.0727457, 0.137668, 0.390066, 1.44164", \
            "0.117304, 0.139043, 0.19186, 0.396449, 1.44164", \
            "0.228527, 0.270929, 0.368607, 0.575113, 1.44947" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0431939, 0.0544996, 0.0906836, 0.218595, 0.74981", \
            "0.0561876, 0.0680073, 0.105223, 0.233966, 0.765535", \
            "0.0874438, 0.103484, 0.143408, 0.273164, 0.805447", \
            "0.138077, 0.169348, 0.245454, 0.41239, 0.945548", \
            "0.183245, 0.240833, 0.381335, 0.686284, 1.34832" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.034091, 0.0484778, 0.0959893, 0.266072, 0.97402", \
            "0.0336065, 0.0482422, 0.0959904, 0.266084, 0.974018", \
            "0.0491273, 0.0607722, 0.0995981, 0.266083, 0.974016", \
            "0.0967976, 0.115892, 0.16454, 0.296181, 0.974019", \
            "0.194097, 0.22868, 0.310854, 0.494718, 1.04426" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0109344, 0.0130126, 0.0194007, 0.0416501, 0.133857", \
            "0.0102266, 0.0123341, 0.0189695, 0.0415321, 0.133901", \
            "0.00985374, 0.0118401, 0.0183748, 0.0411392, 0.133778", \
            "0.00988009, 0.0117442, 0.0179889, 0.0405038, 0.133395", \
            "0.0106634, 0.0124334, 0.0184418, 0.0404542, 0.132928" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "-0.00104414, -0.00280059, -0.00885476, -0.030928, -0.123072", \
            "-0.00158529, -0.00323636, -0.0090983, -0.031018, -0.123098", \
            "-0.00202298, -0.00370044, -0.0094871, -0.0312073, -0.123155", \
            "-0.00214017, -0.00393539, -0.00990457, -0.0315959, -0.123316", \
            "-0.00143633, -0.00335462, -0.00961346, -0.031727, -0.123533" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0863467, 0.102805, 0.155578, 0.340866, 1.10673", \
            "0.10194, 0.11879, 0.172379, 0.358577, 1.12493", \
            "0.1476, 0.164314, 0.218128, 0.405329, 1.17271", \
            "0.286548, 0.313203, 0.383411, 0.572744, 1.34116", \
            "0.529995, 0.580818, 0.715806, 1.02927, 1.82562" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0686196, 0.0900278, 0.161325, 0.418022, 1.48698", \
            "0.0686322, 0.0900338, 0.161343, 0.418029, 1.48698", \
            "0.0704753, 0.0904497, 0.161318, 0.418029, 1.48698", \
            "0.126964, 0.147216, 0.200252, 0.42149, 1.48698", \
            "0.247663, 0.285294, 0.377836, 0.584086, 1.49251" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0548256, 0.0659515, 0.101921, 0.229708, 0.76088", \
            "0.0693934, 0.081025, 0.117811, 0.246231, 0.777674", \
            "0.0982094, 0.111961, 0.150882, 0.280274, 0.812313", \
            "0.155214, 0.17879, 0.239174, 0.393373, 0.928058", \
            "0.210225, 0.257802, 0.374222, 0.628464, 1.25718" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.0343681, 0.0485462, 0.0960295, 0.266084, 0.974017", \
            "0.0344636, 0.0486214, 0.0960343, 0.26608, 0.974019", \
            "0.0424894, 0.0547589, 0.0983326, 0.266082, 0.97402", \
            "0.0795794, 0.0951172, 0.140175, 0.286221, 0.974018", \
            "0.174069, 0.197779, 0.260305, 0.424615, 1.02611" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "0.015437, 0.0173044, 0.0234862, 0.0456282, 0.137787", \
            "0.0149634, 0.016882, 0.0231725, 0.0454334, 0.137657", \
            "0.0145751, 0.0164885, 0.0228106, 0.0452033, 0.137559", \
            "0.0144784, 0.0163361, 0.0225367, 0.0448617, 0.137361", \
            "0.0151167, 0.0169129, 0.0229526, 0.0449455, 0.137183" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00048, 0.00192, 0.00672, 0.024, 0.096");
          values ( \
            "-0.00106544, -0.00285731, -0.00894335, -0.0310313, -0.12318", \
            "-0.00148441, -0.00318701, -0.00912576, -0.0310989, -0.123199", \
            "-0.00189836, -0.00359607, -0.00944472, -0.0312499, -0.123244", \
            "-0.00217129, -0.00393693, -0.00987724, -0.0315979, -0.123383", \
            "-0.00197269, -0.0038096, -0.00991141, -0.0318527, -0.123606" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 0.00631325;
    leakage_power () {
      when : "!A&!B";
      value : 0.00555485;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0073461;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00771982;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00463222;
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
      capacitance : 0.00437664;
      rise_capacitance : 0.00437674;
      fall_capacitance : 0.00437655;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00435985;
      rise_capacitance : 0.00435962;
      fall_capacitance : 0.00436007;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.048;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.129454, 0.146544, 0.20079, 0.388221, 1.15899", \
            "0.140235, 0.157156, 0.212163, 0.402752, 1.17677", \
            "0.179345, 0.195769, 0.249563, 0.439594, 1.21653", \
            "0.284026, 0.306219, 0.371708, 0.565368, 1.34163", \
            "0.47047, 0.509134, 0.61513, 0.889438, 1.70439" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.093397, 0.114223, 0.183565, 0.432588, 1.46853", \
            "0.0934428, 0.114231, 0.183572, 0.43259, 1.46853", \
            "0.0939732, 0.114528, 0.183618, 0.432583, 1.46853", \
            "0.134015, 0.153087, 0.211076, 0.438133, 1.46853", \
            "0.247278, 0.269672, 0.338308, 0.557065, 1.48449" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0320158, 0.0356547, 0.0469493, 0.0843282, 0.233128", \
            "0.0490591, 0.0525849, 0.0637886, 0.101222, 0.250105", \
            "0.0852302, 0.0905837, 0.105584, 0.144871, 0.29389", \
            "0.14825, 0.158966, 0.189288, 0.266318, 0.44829", \
            "0.218151, 0.238432, 0.296375, 0.445054, 0.790651" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0246672, 0.0286079, 0.0416463, 0.088389, 0.284559", \
            "0.0239318, 0.027776, 0.041, 0.0882793, 0.284558", \
            "0.0389925, 0.0428375, 0.0535676, 0.0918682, 0.284557", \
            "0.0824811, 0.0896297, 0.109263, 0.158349, 0.307341", \
            "0.172026, 0.186025, 0.22351, 0.311801, 0.514515" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0136154, 0.0146293, 0.0178619, 0.0290688, 0.0752194", \
            "0.0130672, 0.0140722, 0.0173535, 0.0287588, 0.0751116", \
            "0.012801, 0.0137739, 0.0169819, 0.0283551, 0.07489", \
            "0.0126108, 0.0135655, 0.0167221, 0.0279712, 0.0744592", \
            "0.0127695, 0.0136869, 0.0167604, 0.0278668, 0.0741378" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.000587203, -0.000330781, -0.00339678, -0.0144507, -0.0605286", \
            "0.000258003, -0.000641277, -0.00366768, -0.0146737, -0.0607224", \
            "-0.000124158, -0.00100424, -0.00397739, -0.014881, -0.0608396", \
            "-0.000438834, -0.00133552, -0.00432835, -0.015184, -0.0609963", \
            "1.25948e-05, -0.000929085, -0.00404513, -0.015137, -0.0610811" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.101621, 0.119106, 0.173993, 0.361918, 1.13291", \
            "0.107694, 0.124943, 0.180668, 0.372311, 1.14705", \
            "0.146829, 0.163138, 0.217093, 0.40789, 1.18593", \
            "0.264987, 0.291133, 0.362359, 0.554297, 1.3302", \
            "0.465975, 0.512255, 0.639531, 0.951888, 1.76203" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0933587, 0.114201, 0.183555, 0.432582, 1.46853", \
            "0.0931918, 0.114132, 0.183573, 0.432585, 1.46853", \
            "0.0948751, 0.114134, 0.183325, 0.43259, 1.46853", \
            "0.151932, 0.172727, 0.226473, 0.438199, 1.46853", \
            "0.2624, 0.295467, 0.384931, 0.608503, 1.48083" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0262173, 0.029513, 0.0398717, 0.0756625, 0.223035", \
            "0.0428159, 0.0462434, 0.0570093, 0.0933461, 0.241042", \
            "0.0694016, 0.0763211, 0.0945077, 0.136911, 0.2851", \
            "0.108485, 0.122926, 0.161095, 0.249056, 0.439265", \
            "0.133299, 0.161277, 0.235469, 0.407056, 0.772728" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0159227, 0.0198726, 0.0330617, 0.0803233, 0.276966", \
            "0.017409, 0.0207702, 0.0330266, 0.0803247, 0.276976", \
            "0.0337999, 0.0378624, 0.0492806, 0.0856469, 0.27698", \
            "0.0774632, 0.0851428, 0.105441, 0.154932, 0.301798", \
            "0.167335, 0.182499, 0.221528, 0.309996, 0.511667" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "0.0110085, 0.0120475, 0.0153181, 0.0265534, 0.0727164", \
            "0.010376, 0.0114003, 0.014727, 0.0261968, 0.0725931", \
            "0.0101201, 0.0110947, 0.0143172, 0.0257396, 0.0723425", \
            "0.010189, 0.0111148, 0.0142122, 0.0253965, 0.0718842", \
            "0.0109429, 0.0118262, 0.0148067, 0.0257125, 0.0717321" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00024, 0.00096, 0.00336, 0.012, 0.048");
          values ( \
            "-0.00145879, -0.00230898, -0.00527905, -0.0162606, -0.062308", \
            "-0.00184527, -0.00263432, -0.00544564, -0.0162374, -0.0621749", \
            "-0.00227902, -0.00308189, -0.00585433, -0.01645, -0.0622031", \
            "-0.0025023, -0.00338326, -0.00630866, -0.0169407, -0.0624307", \
            "-0.00185722, -0.00281652, -0.00596022, -0.0170252, -0.0627183" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at ss_100C_1v60: stuck: window wider than the supply, unbounded in the sweeps at 1.6 V: both levels of X hold for every A from 0 to 1.6 V (A thresholds: up 2.14 V, down none down to -1.6 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, unbounded in the sweeps at 1.6 V: both levels of X hold for every A from 0 to 1.6 V (A thresholds: up 2.14 V, down none down to -1.6 V)";
    cell_leakage_power : 112214;
    leakage_power () {
      when : "!A&!X";
      value : 0.0239944;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 130526;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 0.0345076;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 318328;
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
      capacitance : 0.00420413;
      rise_capacitance : 0.00420411;
      fall_capacitance : 0.00420414;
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
    /* does not switch at ss_100C_1v60: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 2.03 V at 1.6 V; A thresholds: up 1.16 V, down -0.872 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 2.03 V at 1.6 V; A thresholds: up 1.16 V, down -0.872 V)";
    cell_leakage_power : 42590.6;
    leakage_power () {
      when : "!A&!X";
      value : 0.0128847;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 127772;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0147127;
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
      capacitance : 0.00404968;
      rise_capacitance : 0.00424037;
      fall_capacitance : 0.003859;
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
    cell_leakage_power : 0.029251;
    leakage_power () {
      when : "!A";
      value : 0.0239944;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0345076;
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
      capacitance : 0.0211552;
      rise_capacitance : 0.0211549;
      fall_capacitance : 0.0211554;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.094;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.192138, 0.208187, 0.258422, 0.437172, 1.19943", \
            "0.202517, 0.219072, 0.271469, 0.453438, 1.2162", \
            "0.230276, 0.247274, 0.301917, 0.489474, 1.25587", \
            "0.311967, 0.328597, 0.382737, 0.573214, 1.34538", \
            "0.474111, 0.490968, 0.54597, 0.738467, 1.51889" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.127852, 0.148286, 0.216599, 0.463009, 1.4905", \
            "0.127872, 0.148312, 0.216619, 0.463013, 1.49051", \
            "0.127888, 0.148325, 0.216633, 0.463013, 1.4905", \
            "0.127196, 0.147081, 0.216235, 0.462984, 1.49051", \
            "0.133035, 0.152921, 0.219984, 0.463846, 1.49037" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.20461, 0.21095, 0.232704, 0.317877, 0.683798", \
            "0.2216, 0.228214, 0.250351, 0.335431, 0.700967", \
            "0.277354, 0.284924, 0.30903, 0.395232, 0.760145", \
            "0.500009, 0.508744, 0.535949, 0.626036, 0.990782", \
            "1.11724, 1.12734, 1.15821, 1.25638, 1.62872" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.0658216, 0.0739169, 0.100585, 0.196451, 0.599821", \
            "0.0658231, 0.0739032, 0.100565, 0.196423, 0.599817", \
            "0.0658194, 0.073889, 0.100547, 0.196407, 0.59982", \
            "0.0660066, 0.0740274, 0.10064, 0.196425, 0.599821", \
            "0.0711812, 0.0791747, 0.105584, 0.200099, 0.599861" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.0323816, 0.034631, 0.0417633, 0.0697359, 0.195504", \
            "0.0283919, 0.0308762, 0.0387942, 0.0676888, 0.193547", \
            "0.0266211, 0.0293672, 0.0381817, 0.0687011, 0.195344", \
            "0.0331113, 0.0358649, 0.0448615, 0.0763061, 0.204332", \
            "0.0532772, 0.0560888, 0.0652507, 0.0972791, 0.227132" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00047, 0.00188, 0.00658, 0.0235, 0.094");
          values ( \
            "0.109305, 0.107533, 0.102616, 0.0913995, 0.0558112", \
            "0.108349, 0.106718, 0.10199, 0.0906974, 0.0548964", \
            "0.113036, 0.111939, 0.10827, 0.0975263, 0.0613621", \
            "0.145253, 0.14483, 0.142929, 0.134316, 0.0980317", \
            "0.239015, 0.239096, 0.238603, 0.233308, 0.200939" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.0177955;
    leakage_power () {
      when : "!A";
      value : 0.0204198;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0151711;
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
      capacitance : 0.00925053;
      rise_capacitance : 0.00929725;
      fall_capacitance : 0.00920381;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.044;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.374435, 0.392827, 0.451122, 0.657019, 1.53138", \
            "0.360492, 0.382097, 0.449742, 0.671978, 1.55812", \
            "0.37708, 0.398375, 0.467267, 0.699593, 1.60287", \
            "0.568922, 0.589525, 0.656496, 0.887598, 1.80482", \
            "1.19158, 1.21788, 1.29442, 1.53488, 2.45498" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.209524, 0.228768, 0.292942, 0.52474, 1.49345", \
            "0.211853, 0.231139, 0.295408, 0.527206, 1.49514", \
            "0.213754, 0.232965, 0.297086, 0.528696, 1.49651", \
            "0.215547, 0.234698, 0.2987, 0.530055, 1.49759", \
            "0.251128, 0.264537, 0.314528, 0.530991, 1.49835" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.146433, 0.152046, 0.170879, 0.240859, 0.541669", \
            "0.162037, 0.168371, 0.188858, 0.261114, 0.563542", \
            "0.215276, 0.222457, 0.245087, 0.320737, 0.625642", \
            "0.428044, 0.436862, 0.463928, 0.548142, 0.861316", \
            "0.973078, 0.990166, 1.03985, 1.17109, 1.52407" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.0757139, 0.082093, 0.103721, 0.182371, 0.513969", \
            "0.0768218, 0.0832942, 0.10507, 0.183902, 0.515296", \
            "0.077636, 0.0842103, 0.105985, 0.184963, 0.516448", \
            "0.0808342, 0.0865226, 0.106698, 0.185672, 0.517169", \
            "0.113755, 0.120483, 0.141788, 0.21019, 0.517568" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.0401549, 0.041419, 0.0453933, 0.0595748, 0.120697", \
            "0.0362927, 0.0378658, 0.0427199, 0.0583636, 0.120485", \
            "0.0328664, 0.0344265, 0.0394424, 0.0560983, 0.11979", \
            "0.0350242, 0.0365533, 0.0414761, 0.0581767, 0.123264", \
            "0.0492688, 0.0512003, 0.0571031, 0.0751322, 0.140935" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.00022, 0.00088, 0.00308, 0.011, 0.044");
          values ( \
            "0.0191675, 0.0185379, 0.0165648, 0.0104145, -0.0121353", \
            "0.0179939, 0.0175438, 0.0159561, 0.0102426, -0.0120706", \
            "0.0202354, 0.0200242, 0.019019, 0.0141261, -0.00775289", \
            "0.0361069, 0.0364146, 0.0367635, 0.0343587, 0.0146218", \
            "0.0747551, 0.0761088, 0.079585, 0.0851145, 0.076037" \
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
    cell_leakage_power : 0.0569154;
    leakage_power () {
      when : "!EN";
      value : 0.0569154;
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
      capacitance : 0.00671054;
      rise_capacitance : 0.00676047;
      fall_capacitance : 0.00666061;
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
    cell_leakage_power : 0.0362466;
    leakage_power () {
      when : "!EN";
      value : 0.0362466;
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
      capacitance : 0.00722268;
      rise_capacitance : 0.00726734;
      fall_capacitance : 0.00717803;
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
