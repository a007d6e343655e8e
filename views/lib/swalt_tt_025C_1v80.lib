/* SWALT standard cells, corner tt_025C_1v80: SKY130 tt models, 25 C, 1.8 V.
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
library (swalt_tt_025C_1v80) {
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
    cell_leakage_power : 0.000130069;
    leakage_power () {
      when : "!A";
      value : 3.92406e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000220898;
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
      capacitance : 0.00430701;
      rise_capacitance : 0.00430765;
      fall_capacitance : 0.00430638;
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
            "0.0369545, 0.0511286, 0.0936496, 0.239024, 0.838994", \
            "0.0534944, 0.0667458, 0.109262, 0.256383, 0.857793", \
            "0.094689, 0.112763, 0.155814, 0.302438, 0.905264", \
            "0.184706, 0.221056, 0.302844, 0.471552, 1.07368", \
            "0.361708, 0.425461, 0.575993, 0.888449, 1.56192" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0275499, 0.0443551, 0.100357, 0.301943, 1.14193", \
            "0.0274396, 0.0443255, 0.100358, 0.301945, 1.14193", \
            "0.045184, 0.0568446, 0.102695, 0.301945, 1.14193", \
            "0.0898494, 0.113121, 0.165632, 0.318584, 1.14193", \
            "0.164481, 0.209444, 0.308863, 0.505428, 1.16953" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0169871, 0.0217104, 0.0360726, 0.0861653, 0.293918", \
            "0.0294937, 0.0362013, 0.0516835, 0.10214, 0.310048", \
            "0.0420611, 0.0547602, 0.0832169, 0.142299, 0.350428", \
            "0.0471224, 0.0726168, 0.13005, 0.246378, 0.492205", \
            "0.000342001, 0.0473407, 0.154693, 0.374519, 0.820685" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00908858, 0.0145867, 0.032848, 0.0984404, 0.371466", \
            "0.0141865, 0.0184747, 0.0336693, 0.0984372, 0.371463", \
            "0.0282083, 0.0355712, 0.0531624, 0.103963, 0.371457", \
            "0.0628558, 0.0773964, 0.109526, 0.177487, 0.388428", \
            "0.130057, 0.158061, 0.219104, 0.34018, 0.600783" \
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
            "0.0119311, 0.0147842, 0.0233845, 0.052837, 0.174446", \
            "0.0112623, 0.0139237, 0.0225412, 0.0523815, 0.174303", \
            "0.0111392, 0.0136515, 0.0220149, 0.0517673, 0.173999", \
            "0.0115258, 0.0139221, 0.0219995, 0.0513049, 0.173408", \
            "0.0131988, 0.0154506, 0.0232197, 0.0519292, 0.173218" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00300695, -0.00521197, -0.013126, -0.0422056, -0.163679", \
            "-0.00373499, -0.00586287, -0.0135061, -0.0423456, -0.16372", \
            "-0.0041148, -0.00636, -0.0140144, -0.0426181, -0.163804", \
            "-0.00392705, -0.00635996, -0.0143524, -0.0430781, -0.164019", \
            "-0.00230773, -0.00494707, -0.0134058, -0.0428629, -0.164173" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 0.000387929;
    leakage_power () {
      when : "!A";
      value : 0.000478732;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000297126;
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
      capacitance : 0.00479288;
      rise_capacitance : 0.00479245;
      fall_capacitance : 0.00479331;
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
            "0.0873407, 0.0954327, 0.119111, 0.194842, 0.497329", \
            "0.10276, 0.110829, 0.13437, 0.210176, 0.513033", \
            "0.139979, 0.147876, 0.171045, 0.246768, 0.550726", \
            "0.21095, 0.219689, 0.244051, 0.320361, 0.625359", \
            "0.278303, 0.290257, 0.319464, 0.397863, 0.702301" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0277112, 0.0359239, 0.0636688, 0.165942, 0.595214", \
            "0.0277161, 0.0359276, 0.06368, 0.165943, 0.595213", \
            "0.0284191, 0.0364501, 0.0639429, 0.165972, 0.595212", \
            "0.0348911, 0.0424741, 0.0683233, 0.167868, 0.595686", \
            "0.0529492, 0.0601703, 0.082303, 0.173083, 0.597508" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.142905, 0.149511, 0.165942, 0.204816, 0.319995", \
            "0.158095, 0.164592, 0.180903, 0.21982, 0.335072", \
            "0.204535, 0.210969, 0.227114, 0.265946, 0.38128", \
            "0.36302, 0.370323, 0.388096, 0.42916, 0.545908", \
            "0.66388, 0.674558, 0.700491, 0.754944, 0.884158" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0263222, 0.030013, 0.0407488, 0.0745395, 0.208808", \
            "0.0263259, 0.0300137, 0.040746, 0.0745209, 0.208795", \
            "0.0263416, 0.0300534, 0.0408352, 0.0745676, 0.208795", \
            "0.0335074, 0.0370195, 0.0469302, 0.0785045, 0.209744", \
            "0.0578574, 0.0627567, 0.0747267, 0.103859, 0.224401" \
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
            "0.0204674, 0.0232698, 0.032224, 0.0623981, 0.184163", \
            "0.020022, 0.0228127, 0.0317043, 0.0619089, 0.183826", \
            "0.0191726, 0.021858, 0.0305511, 0.0607171, 0.183093", \
            "0.018494, 0.0210654, 0.0295504, 0.0595198, 0.182163", \
            "0.0194772, 0.0219416, 0.0302051, 0.0598839, 0.182425" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0348166, 0.0326996, 0.0253748, -0.00287155, -0.124037", \
            "0.0338849, 0.0317419, 0.0243868, -0.00381777, -0.124945", \
            "0.0332698, 0.0310949, 0.0236458, -0.00456457, -0.125571", \
            "0.0329499, 0.0306512, 0.0229716, -0.00528001, -0.125882", \
            "0.0344333, 0.031959, 0.0239561, -0.00462167, -0.125085" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 0.000130951;
    leakage_power () {
      when : "!A&!B";
      value : 1.03307e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.92406e-05;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.47423e-05;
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
      capacitance : 0.00441997;
      rise_capacitance : 0.00442066;
      fall_capacitance : 0.00441928;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00429325;
      rise_capacitance : 0.00431559;
      fall_capacitance : 0.00427091;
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
            "0.0453112, 0.0594813, 0.10214, 0.248284, 0.851659", \
            "0.0604376, 0.0740682, 0.117566, 0.266008, 0.870869", \
            "0.103737, 0.120195, 0.162852, 0.311551, 0.918391", \
            "0.201262, 0.234299, 0.312068, 0.479062, 1.08619", \
            "0.387974, 0.446996, 0.591101, 0.89835, 1.57262" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0344789, 0.0513948, 0.107771, 0.310582, 1.15562", \
            "0.034426, 0.051376, 0.107764, 0.310588, 1.15563", \
            "0.050195, 0.0614057, 0.109204, 0.310589, 1.15562", \
            "0.10032, 0.121067, 0.170874, 0.325645, 1.15562", \
            "0.186065, 0.226371, 0.319556, 0.51187, 1.18176" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0278957, 0.035367, 0.0590641, 0.142496, 0.488801", \
            "0.0409948, 0.0486587, 0.0729333, 0.156978, 0.503553", \
            "0.059654, 0.0736822, 0.107574, 0.193656, 0.540698", \
            "0.0763989, 0.103493, 0.168848, 0.310602, 0.671154", \
            "0.0489339, 0.0972758, 0.215246, 0.472822, 1.02769" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0206849, 0.0301008, 0.0612148, 0.172219, 0.634033", \
            "0.0226092, 0.0307632, 0.0610806, 0.172217, 0.634036", \
            "0.0384458, 0.0482394, 0.073772, 0.172617, 0.634029", \
            "0.0792373, 0.0957791, 0.135974, 0.232652, 0.635503", \
            "0.156504, 0.186941, 0.258637, 0.412784, 0.791855" \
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
            "0.0134115, 0.0162612, 0.0248479, 0.0542896, 0.175892", \
            "0.0124642, 0.0152065, 0.0239882, 0.0539356, 0.175859", \
            "0.012156, 0.0147105, 0.0232049, 0.0532252, 0.175578", \
            "0.0124292, 0.0148457, 0.0229748, 0.0524488, 0.174886", \
            "0.0139678, 0.0162497, 0.0240606, 0.0528489, 0.174382" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00176008, -0.00404274, -0.0119946, -0.0410812, -0.162556", \
            "-0.0025032, -0.00467079, -0.0123625, -0.0412201, -0.162595", \
            "-0.00296729, -0.00521404, -0.0128838, -0.0414981, -0.162682", \
            "-0.00290087, -0.00531398, -0.0132818, -0.0419875, -0.162911", \
            "-0.0014649, -0.00406417, -0.012461, -0.0418576, -0.163116" \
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
            "0.0671449, 0.0804426, 0.122945, 0.271983, 0.888248", \
            "0.0829143, 0.0964751, 0.139729, 0.289849, 0.906789", \
            "0.129894, 0.143054, 0.186037, 0.336669, 0.954669", \
            "0.257192, 0.281662, 0.346109, 0.505352, 1.1236", \
            "0.492247, 0.536976, 0.657018, 0.939609, 1.61058" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0526911, 0.0699592, 0.127425, 0.334404, 1.19663", \
            "0.0526417, 0.069933, 0.12739, 0.334402, 1.19663", \
            "0.0585892, 0.0734262, 0.127342, 0.334391, 1.19663", \
            "0.112262, 0.130929, 0.178677, 0.345151, 1.19663", \
            "0.210742, 0.245946, 0.332333, 0.522439, 1.21854" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0358875, 0.0432476, 0.0667902, 0.150133, 0.496407", \
            "0.0482299, 0.0560179, 0.0801771, 0.164006, 0.510489", \
            "0.0672496, 0.0781481, 0.107582, 0.193575, 0.540553", \
            "0.0898089, 0.111173, 0.163959, 0.285099, 0.644229", \
            "0.0652102, 0.107433, 0.209748, 0.429941, 0.919909" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0210003, 0.0303012, 0.0612456, 0.172217, 0.634032", \
            "0.0217751, 0.0306582, 0.0612743, 0.17221, 0.634035", \
            "0.0328225, 0.0415123, 0.0684934, 0.172917, 0.634035", \
            "0.0702073, 0.0823843, 0.115426, 0.211455, 0.636518", \
            "0.153902, 0.17364, 0.22558, 0.352214, 0.740113" \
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
            "0.0192313, 0.0217277, 0.0299237, 0.0591543, 0.180675", \
            "0.0184815, 0.0210319, 0.0293894, 0.058851, 0.180514", \
            "0.0180614, 0.0205643, 0.0288735, 0.0584517, 0.180341", \
            "0.018168, 0.0205916, 0.0287018, 0.0580295, 0.17999", \
            "0.0195164, 0.0218495, 0.0297216, 0.0585241, 0.179862" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-0.00175337, -0.00409209, -0.0120957, -0.0412057, -0.162688", \
            "-0.0023741, -0.00458984, -0.0123782, -0.0413114, -0.162716", \
            "-0.00286151, -0.00511254, -0.0128313, -0.0415408, -0.162787", \
            "-0.00308637, -0.00543952, -0.0133256, -0.0420122, -0.162993", \
            "-0.00242998, -0.00490665, -0.0130592, -0.0421475, -0.163244" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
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
      value : 3.20833e-05;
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
      capacitance : 0.00446442;
      rise_capacitance : 0.00446454;
      fall_capacitance : 0.00446431;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00445193;
      rise_capacitance : 0.00445168;
      fall_capacitance : 0.00445218;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.065;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0951812, 0.112897, 0.168622, 0.360114, 1.1473", \
            "0.107998, 0.125065, 0.180661, 0.374636, 1.16491", \
            "0.146926, 0.163652, 0.218049, 0.410789, 1.20312", \
            "0.243905, 0.26883, 0.339045, 0.539353, 1.33046", \
            "0.432331, 0.475986, 0.590879, 0.873505, 1.70329" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0688633, 0.0901645, 0.161072, 0.415431, 1.47387", \
            "0.0688939, 0.0901804, 0.161074, 0.415437, 1.47387", \
            "0.0719984, 0.0916397, 0.161159, 0.415438, 1.47387", \
            "0.112159, 0.13203, 0.1937, 0.422582, 1.47387", \
            "0.209908, 0.235288, 0.309585, 0.53562, 1.4884" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0225893, 0.0259688, 0.0362665, 0.0702199, 0.206394", \
            "0.0385884, 0.0420574, 0.0519698, 0.0858824, 0.222116", \
            "0.061888, 0.0681559, 0.0850663, 0.126208, 0.262411", \
            "0.0899098, 0.102236, 0.135781, 0.217363, 0.404045", \
            "0.0813669, 0.103977, 0.166373, 0.320289, 0.669713" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0164348, 0.0200332, 0.031902, 0.0743202, 0.252434", \
            "0.0185276, 0.0214258, 0.0320505, 0.0742132, 0.252442", \
            "0.0335255, 0.0378708, 0.0496535, 0.0827046, 0.252436", \
            "0.0708734, 0.0791796, 0.100852, 0.152158, 0.28832", \
            "0.143939, 0.160187, 0.201778, 0.294928, 0.501412" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.016845, 0.0186126, 0.0241936, 0.0434195, 0.122519", \
            "0.0161584, 0.0178588, 0.0234288, 0.0429166, 0.122337", \
            "0.0158832, 0.0175377, 0.0229842, 0.0423476, 0.121985", \
            "0.0156995, 0.0173219, 0.0226935, 0.0418828, 0.121371", \
            "0.0163486, 0.017879, 0.0230588, 0.0419491, 0.121046" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "8.44016e-05, -0.00148815, -0.00674071, -0.025685, -0.104656", \
            "-0.000387846, -0.00192148, -0.00709947, -0.0259642, -0.104892", \
            "-0.000879516, -0.00238918, -0.00749165, -0.0262131, -0.105024", \
            "-0.0011106, -0.00266762, -0.0078455, -0.0265475, -0.105194", \
            "-3.95105e-05, -0.0016834, -0.00709819, -0.0262439, -0.105187" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0741311, 0.0922917, 0.148655, 0.340602, 1.12798", \
            "0.0836428, 0.100961, 0.15715, 0.35198, 1.14285", \
            "0.126298, 0.142324, 0.196604, 0.389832, 1.183", \
            "0.234839, 0.264853, 0.343004, 0.54129, 1.33152", \
            "0.440293, 0.490936, 0.626207, 0.948261, 1.77365" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0687842, 0.0901749, 0.161087, 0.415435, 1.47387", \
            "0.0685699, 0.0900631, 0.161066, 0.415434, 1.47387", \
            "0.0751712, 0.0933442, 0.160674, 0.415427, 1.47387", \
            "0.125521, 0.148697, 0.209299, 0.422376, 1.47387", \
            "0.21253, 0.250847, 0.350247, 0.585837, 1.48464" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.019131, 0.0221779, 0.0316559, 0.0644366, 0.199729", \
            "0.0328316, 0.0369993, 0.0474758, 0.0806226, 0.216125", \
            "0.0476095, 0.0556452, 0.0757844, 0.120554, 0.256563", \
            "0.0557341, 0.0720174, 0.113173, 0.2041, 0.397684", \
            "0.0111231, 0.041677, 0.119186, 0.291952, 0.656578" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0104399, 0.0140611, 0.0260778, 0.0690249, 0.247597", \
            "0.014898, 0.017578, 0.0273608, 0.0690145, 0.247595", \
            "0.0292506, 0.0338991, 0.0462555, 0.0791265, 0.247593", \
            "0.0661784, 0.0752636, 0.0978864, 0.14962, 0.285173", \
            "0.139518, 0.157012, 0.200035, 0.293459, 0.499341" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "0.0135647, 0.0153789, 0.0210245, 0.0402947, 0.119412", \
            "0.0127913, 0.0145186, 0.020151, 0.0397273, 0.11921", \
            "0.0125808, 0.014224, 0.0196754, 0.039093, 0.118818", \
            "0.0128639, 0.0144296, 0.019684, 0.0387354, 0.118184", \
            "0.0142823, 0.0157705, 0.0208304, 0.0394338, 0.118137" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000325, 0.0013, 0.00455, 0.01625, 0.065");
          values ( \
            "-0.00231114, -0.00375444, -0.00885156, -0.0276974, -0.106631", \
            "-0.00285086, -0.00421601, -0.00908372, -0.0276713, -0.106469", \
            "-0.00336122, -0.00477054, -0.0096099, -0.0279448, -0.106512", \
            "-0.00344122, -0.00498737, -0.0100937, -0.0285212, -0.106778", \
            "-0.00212615, -0.00381145, -0.0092877, -0.0284058, -0.107026" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at tt_025C_1v80: stuck: window wider than the supply, unbounded in the sweeps at 1.8 V: both levels of X hold for every A from 0 to 1.8 V (A thresholds: up 2.32 V, down none down to -1.8 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, unbounded in the sweeps at 1.8 V: both levels of X hold for every A from 0 to 1.8 V (A thresholds: up 2.32 V, down none down to -1.8 V)";
    cell_leakage_power : 201876;
    leakage_power () {
      when : "!A&!X";
      value : 0.000449581;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 216066;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 0.00135772;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 591440;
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
      capacitance : 0.0042786;
      rise_capacitance : 0.00427858;
      fall_capacitance : 0.00427862;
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
    /* does not switch at tt_025C_1v80: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.8 V; A thresholds: up 1.22 V, down none down to -1.8 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.8 V; A thresholds: up 1.22 V, down none down to -1.8 V)";
    cell_leakage_power : 70587.4;
    leakage_power () {
      when : "!A&!X";
      value : 0.000297126;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 211762;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000478732;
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
      capacitance : 0.00412864;
      rise_capacitance : 0.00433238;
      fall_capacitance : 0.00392491;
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
    cell_leakage_power : 0.000903648;
    leakage_power () {
      when : "!A";
      value : 0.000449581;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00135772;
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
      capacitance : 0.0216133;
      rise_capacitance : 0.0216116;
      fall_capacitance : 0.0216149;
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
            "0.145682, 0.159341, 0.201214, 0.34792, 0.971738", \
            "0.15272, 0.166694, 0.21083, 0.361772, 0.987076", \
            "0.172438, 0.186467, 0.231654, 0.386611, 1.01549", \
            "0.222332, 0.236003, 0.28058, 0.436211, 1.07027", \
            "0.301323, 0.315144, 0.360194, 0.517974, 1.15821" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0976972, 0.114422, 0.17031, 0.371772, 1.2118", \
            "0.0976662, 0.114427, 0.170293, 0.371772, 1.21181", \
            "0.0981021, 0.114533, 0.170299, 0.371772, 1.2118", \
            "0.0979006, 0.114222, 0.168941, 0.371022, 1.21181", \
            "0.101804, 0.118098, 0.172991, 0.372877, 1.21145" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.15826, 0.162948, 0.179139, 0.243043, 0.516728", \
            "0.177591, 0.182578, 0.199117, 0.262756, 0.535935", \
            "0.237339, 0.243327, 0.261946, 0.326844, 0.599406", \
            "0.471586, 0.47838, 0.499365, 0.567735, 0.840498", \
            "1.1194, 1.1275, 1.15184, 1.22737, 1.50855" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.0461862, 0.0521177, 0.0715675, 0.140884, 0.431873", \
            "0.0461958, 0.0521235, 0.0715288, 0.140881, 0.431872", \
            "0.0461974, 0.0521187, 0.0715451, 0.140868, 0.431864", \
            "0.0463948, 0.0523088, 0.0716425, 0.140905, 0.431871", \
            "0.0502474, 0.0560852, 0.0753198, 0.143848, 0.43196" \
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
            "0.038558, 0.04187, 0.05183, 0.089444, 0.257347", \
            "0.0327499, 0.0363661, 0.0477132, 0.0873231, 0.255756", \
            "0.0320891, 0.0358614, 0.0479702, 0.0894998, 0.25924", \
            "0.042794, 0.04651, 0.0586468, 0.101013, 0.272675", \
            "0.0732267, 0.0770217, 0.0893301, 0.132224, 0.306119" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.144972, 0.142816, 0.136875, 0.123983, 0.083676", \
            "0.145734, 0.143834, 0.138192, 0.125018, 0.0842338", \
            "0.157034, 0.15605, 0.152315, 0.140249, 0.098857", \
            "0.219751, 0.219552, 0.218083, 0.209357, 0.168248", \
            "0.394899, 0.395505, 0.396177, 0.39236, 0.358184" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 0.000392199;
    leakage_power () {
      when : "!A";
      value : 0.000476737;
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
      capacitance : 0.00943753;
      rise_capacitance : 0.00949078;
      fall_capacitance : 0.00938428;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.061;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.287565, 0.308093, 0.370177, 0.584897, 1.49278", \
            "0.266706, 0.289879, 0.361759, 0.594561, 1.51489", \
            "0.295344, 0.317016, 0.387311, 0.626469, 1.56218", \
            "0.506398, 0.527959, 0.596923, 0.83259, 1.77603", \
            "1.13742, 1.16695, 1.25145, 1.49845, 2.44274" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.15596, 0.176029, 0.242874, 0.484168, 1.49155", \
            "0.157737, 0.177744, 0.244617, 0.485766, 1.49247", \
            "0.159217, 0.179176, 0.245877, 0.486816, 1.49336", \
            "0.160208, 0.180253, 0.246929, 0.487706, 1.49408", \
            "0.197846, 0.213098, 0.264904, 0.488271, 1.49457" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.0944819, 0.0997127, 0.116859, 0.179157, 0.443087", \
            "0.111748, 0.117528, 0.135902, 0.199685, 0.464602", \
            "0.171323, 0.177873, 0.198088, 0.26441, 0.530901", \
            "0.377214, 0.387394, 0.415561, 0.491771, 0.76583", \
            "0.89007, 0.908149, 0.959803, 1.09213, 1.42107" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.048686, 0.0543679, 0.073281, 0.142118, 0.431878", \
            "0.0496296, 0.0552754, 0.0743956, 0.143366, 0.433012", \
            "0.0500504, 0.0557982, 0.0748897, 0.144007, 0.433692", \
            "0.0591624, 0.0638588, 0.0792984, 0.144317, 0.434049", \
            "0.0780066, 0.084897, 0.106648, 0.175037, 0.435438" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.0506972, 0.0531021, 0.0601998, 0.0848562, 0.190586", \
            "0.0434136, 0.046265, 0.0549634, 0.0824318, 0.189994", \
            "0.0398429, 0.0424867, 0.0510105, 0.0795874, 0.189519", \
            "0.0464428, 0.0491433, 0.0576307, 0.0859352, 0.19723", \
            "0.071965, 0.0753802, 0.0856629, 0.11642, 0.228477" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.000305, 0.00122, 0.00427, 0.01525, 0.061");
          values ( \
            "0.0233727, 0.0224861, 0.0195568, 0.00995144, -0.0269", \
            "0.0231431, 0.0225207, 0.0201285, 0.0110272, -0.0255899", \
            "0.0329917, 0.0327923, 0.0313898, 0.023522, -0.0125379", \
            "0.0677329, 0.0689848, 0.0711841, 0.0689296, 0.0368121", \
            "0.152202, 0.155347, 0.16346, 0.177495, 0.169468" \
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
    cell_leakage_power : 0.00107082;
    leakage_power () {
      when : "!EN";
      value : 0.00107082;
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
      capacitance : 0.00688052;
      rise_capacitance : 0.00694008;
      fall_capacitance : 0.00682096;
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
    cell_leakage_power : 0.000788651;
    leakage_power () {
      when : "!EN";
      value : 0.000788651;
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
      capacitance : 0.00739605;
      rise_capacitance : 0.00744696;
      fall_capacitance : 0.00734514;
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
