/* SWALT standard cells, corner tt_025C_0v06: SKY130 tt models, 25 C, 0.06 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
 * Limits of this low-supply corner (the spec's [limits] hold at the block corners only), from what the
 *   cells can drive here. The unit inverter swalt_inv_1 drives 3.05e-14 A here (mean of pull-down and
 *   pull-up, output held at the far rail) against 0.000227 A at tt_025C_1v80: the time it takes to
 *   swing a load, C x VDD / I, is 2.48e+08 times as long (characterisation/timescale.py). Every time of the
 *   characterisation (slew indices, edge holds, time step) is the block corners' times x the time scale
 *   5e+08, the first 1-2-5 step at or above that ratio, and so is default_max_transition:
 *   1.5 ns x 5e+08 = 7.5e+08 ns. In that time the cells
 *   drive what they drive at the block corners in 1.5 ns, so default_max_capacitance stays
 *   0.1 pF and default_max_fanout 8; an output pin whose slowest transition
 *   would pass max_transition first has its own, lower, max_capacitance.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance (0.005, 0.02, 0.07, 0.25, 1 of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads 0.05 and 0.1 pF, cut to 2 digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew 7.5e+07 ns; for a cell that does not
 *   switch, at input slew 7.5e+08 ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus 6e+09 ns (swalt_edge_hold_ns), after which the output is within
 *   0.1 % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_tt_025C_0v06) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : 6e+09;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.06;
  operating_conditions (tt_025C_0v06) {
    process : 1;
    temperature : 25;
    voltage : 0.06;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_0v06;
  voltage_map (VPWR, 0.06);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.06);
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
  default_max_transition : 7.5e+08;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 3.37376e-07;
    leakage_power () {
      when : "!A";
      value : 3.48189e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 3.26563e-07;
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
      capacitance : 0.00292014;
      rise_capacitance : 0.00292565;
      fall_capacitance : 0.00291463;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4.95236e+06, 6.54379e+06, 1.20134e+07, 3.19603e+07, 1.15295e+08", \
            "7.7114e+06, 1.03946e+07, 1.73493e+07, 3.62282e+07, 1.18765e+08", \
            "1.00595e+07, 1.35638e+07, 2.37011e+07, 5.00078e+07, 1.29263e+08", \
            "1.58419e+07, 1.98104e+07, 3.23811e+07, 7.07552e+07, 1.78218e+08", \
            "3.16066e+07, 3.56694e+07, 4.9101e+07, 9.47722e+07, 2.48651e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.40485e+06, 1.06266e+07, 2.21747e+07, 6.5907e+07, 2.48051e+08", \
            "2.32414e+07, 2.4591e+07, 3.13388e+07, 6.82771e+07, 2.4805e+08", \
            "6.56336e+07, 6.66966e+07, 7.13772e+07, 9.44209e+07, 2.52222e+08", \
            "2.16745e+08, 2.17032e+08, 2.19211e+08, 2.35258e+08, 3.35846e+08", \
            "6.4983e+08, 6.49914e+08, 6.5053e+08, 6.57702e+08, 7.26402e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4.57418e+06, 5.99286e+06, 1.08636e+07, 2.85702e+07, 1.02645e+08", \
            "6.10049e+06, 8.76136e+06, 1.56273e+07, 3.28214e+07, 1.06168e+08", \
            "5.30904e+06, 8.79048e+06, 1.88582e+07, 4.4865e+07, 1.16658e+08", \
            "99914.7, 4.05034e+06, 1.65454e+07, 5.46644e+07, 1.60896e+08", \
            "-1.55846e+07, -1.15208e+07, 1.85154e+06, 4.72609e+07, 2.00113e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.11409e+06, 9.59204e+06, 1.97227e+07, 5.82619e+07, 2.19399e+08", \
            "2.33077e+07, 2.47216e+07, 3.0278e+07, 6.17969e+07, 2.19398e+08", \
            "6.57094e+07, 6.682e+07, 7.16154e+07, 9.11341e+07, 2.26611e+08", \
            "2.1682e+08, 2.17156e+08, 2.19504e+08, 2.36002e+08, 3.21579e+08", \
            "6.49902e+08, 6.5003e+08, 6.50798e+08, 6.58602e+08, 7.29101e+08" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "8.44897e-06, 9.79369e-06, 1.446e-05, 3.11694e-05, 0.000100706", \
            "1.17752e-05, 1.22931e-05, 1.53363e-05, 3.0356e-05, 9.89353e-05", \
            "2.28124e-05, 2.27768e-05, 2.37514e-05, 3.37322e-05, 9.69053e-05", \
            "6.30636e-05, 6.27106e-05, 6.20386e-05, 6.41112e-05, 0.000106413", \
            "0.000178759, 0.000178296, 0.000176985, 0.000174185, 0.000186731" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-3.40247e-06, -6.43187e-06, -1.65215e-05, -5.27279e-05, -0.000203434", \
            "-1.43938e-07, -3.98034e-06, -1.56011e-05, -5.34851e-05, -0.000205161", \
            "1.08542e-05, 6.43519e-06, -7.25561e-06, -5.0095e-05, -0.000207177", \
            "5.11164e-05, 4.63722e-05, 3.10356e-05, -1.96866e-05, -0.000197565", \
            "0.000166797, 0.000161943, 0.000145966, 9.03883e-05, -0.000117068" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    /* does not switch at tt_025C_0v06: swing: X spans 0.00621 to 0.0531 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V) */
    area : 9.384;
    cell_footprint : "swalt_buf";
    dont_use : true;
    swalt_noswitch : "swing: X spans 0.00621 to 0.0531 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V)";
    cell_leakage_power : 1.04386e-06;
    leakage_power () {
      when : "!A";
      value : 1.03848e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 1.04924e-06;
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
      capacitance : 0.00338339;
      rise_capacitance : 0.00338557;
      fall_capacitance : 0.00338122;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_nand2_1) {
    /* does not switch at tt_025C_0v06: A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0.0078 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps, short of 10% of 0.06 V from a rail (B thresholds: up 0.0066 V, down 0.06 V) */
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    dont_use : true;
    swalt_noswitch : "A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0.0078 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps, short of 10% of 0.06 V from a rail (B thresholds: up 0.0066 V, down 0.06 V)";
    cell_leakage_power : 3.41399e-07;
    leakage_power () {
      when : "!A&!B";
      value : 2.03324e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 3.03397e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 3.24039e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 5.34837e-07;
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
      capacitance : 0.00257131;
      rise_capacitance : 0.00257968;
      fall_capacitance : 0.00256293;
      max_transition : 7.5e+08;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00268014;
      rise_capacitance : 0.002685;
      fall_capacitance : 0.00267528;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_nor2_1) {
    /* does not switch at tt_025C_0v06: A->Y (!B): swing: Y spans 0.00374 to 0.0373 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.0495 V); B->Y (!A): swing: Y spans 0.00355 to 0.0373 V in the sweeps, short of 10% of 0.06 V from a rail (B thresholds: up 0 V, down 0.0489 V) */
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    dont_use : true;
    swalt_noswitch : "A->Y (!B): swing: Y spans 0.00374 to 0.0373 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.0495 V); B->Y (!A): swing: Y spans 0.00355 to 0.0373 V in the sweeps, short of 10% of 0.06 V from a rail (B thresholds: up 0 V, down 0.0489 V)";
    cell_leakage_power : 3.28612e-07;
    leakage_power () {
      when : "!A&!B";
      value : 5.51932e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.82997e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 2.94159e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 1.85359e-07;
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
      capacitance : 0.00297883;
      rise_capacitance : 0.00298163;
      fall_capacitance : 0.00297602;
      max_transition : 7.5e+08;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00292977;
      rise_capacitance : 0.0029226;
      fall_capacitance : 0.00293693;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at tt_025C_0v06: swing: X spans 0.00743 to 0.0518 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "swing: X spans 0.00743 to 0.0518 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V)";
    cell_leakage_power : 2.59992e-06;
    leakage_power () {
      when : "!A";
      value : 2.64458e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.55527e-06;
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
      capacitance : 0.00320993;
      rise_capacitance : 0.00320775;
      fall_capacitance : 0.00321212;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_tist_k1) {
    /* does not switch at tt_025C_0v06: swing: X spans 0.00696 to 0.0523 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V) */
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    dont_use : true;
    swalt_noswitch : "swing: X spans 0.00696 to 0.0523 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V)";
    cell_leakage_power : 1.07141e-06;
    leakage_power () {
      when : "!A";
      value : 1.08299e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 1.05982e-06;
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
      capacitance : 0.00299648;
      rise_capacitance : 0.00300143;
      fall_capacitance : 0.00299153;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_tist_k1o5) {
    /* does not switch at tt_025C_0v06: swing: X spans 0.00662 to 0.0526 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
    dont_use : true;
    swalt_noswitch : "swing: X spans 0.00662 to 0.0526 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V)";
    cell_leakage_power : 2.29157e-06;
    leakage_power () {
      when : "!A";
      value : 2.34723e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.23591e-06;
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
      capacitance : 0.01479;
      rise_capacitance : 0.0147647;
      fall_capacitance : 0.0148153;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
    }
  }
  cell (swalt_st6) {
    /* does not switch at tt_025C_0v06: swing: Y spans 0.00991 to 0.0489 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V) */
    area : 11.2608;
    cell_footprint : "swalt_st6";
    dont_use : true;
    swalt_noswitch : "swing: Y spans 0.00991 to 0.0489 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: up 0 V, down 0.06 V)";
    cell_leakage_power : 9.30687e-07;
    leakage_power () {
      when : "!A";
      value : 9.41795e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 9.1958e-07;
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
      capacitance : 0.00643556;
      rise_capacitance : 0.0064783;
      fall_capacitance : 0.00639282;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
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
