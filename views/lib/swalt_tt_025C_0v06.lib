/* SWALT standard cells, corner tt_025C_0v06: SKY130 tt models, 25 C, 0.06 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice, swalt_ring.pex.spice, swalt_relosc.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
 * Reduced swing: a cell whose output follows the function both ways, in the DC sweeps and the transient
 *   alike, to within 20 % of VDD of each rail but not 10 % (it then crosses the 20 % and 80 % slew
 *   thresholds, so every figure below is measurable) is timed as well; each such output pin states the
 *   swing it reaches, swalt_swing_low and swalt_swing_high (fractions of VDD): its highest low level
 *   and its lowest high level over every arc, in the DC sweeps at the input rails and in the transient,
 *   rounded outward to whole percent. An output pin without them reaches 10 % of each rail; a cell
 *   short of 20 % does not switch. A cell that switches, but whose slowest transition passes
 *   max_transition at the smallest load index with its input at max_transition, cannot be timed within
 *   the limits either: dont_use, its reason starting 'transition:'. Reduced swing here: swalt_buf_2 X
 *   11..88 %, swalt_tist_k5 X 13..86 %, swalt_tist_k1 X 12..87 %, swalt_tist_k1o5 X 12..87 %. Too slow
 *   here: swalt_st6.
 * Oscillators (swalt_ring, swalt_relosc): the output is an unclocked source: no function and no timing
 *   arcs, so the cell is dont_use with swalt_noswitch "oscillator: an unclocked source, no timing arcs
 *   (make oscillators gives its frequency)"; the oscillator stage (oscillators/, make oscillators)
 *   measures its frequency, swing and current against VDD. swalt_static names the state in which the
 *   cell holds still, its enable off, with its output's level there: at that state's operating point
 *   the output sits within the operating range's full-swing band of that rail, or, where the pin states
 *   swalt_swing_low (a static 0) or swalt_swing_high (a static 1) (fractions of VDD, its distance from
 *   the rail rounded up to whole percent), as far as that, within the reduced-swing band. Leakage: that
 *   state alone (its when, and cell_leakage_power); with the enable on the cell oscillates and draws
 *   its switching current, which is no leakage, and no figure is stated for it here. Input capacitance:
 *   the charge the input source delivers between the static state and the oscillating state / VDD, rise
 *   and fall, each state's charge the line through its means over the two halves of the last 20 ns x
 *   the time scale of a 40 ns hold (whole periods of the output where it oscillates, so the phase at
 *   which an edge ends does not count; a constant current through the source is no charge), taken at
 *   the edge's end, at input slew 0.15 ns x the time scale and 0.0005 pF on the output.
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
  define (swalt_swing_low, pin, float);
  define (swalt_swing_high, pin, float);
  define (swalt_static, cell, string);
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
    area : 9.384;
    cell_footprint : "swalt_buf";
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
      capacitance : 0.00338303;
      rise_capacitance : 0.00338395;
      fall_capacitance : 0.0033821;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
      swalt_swing_low : 0.11;
      swalt_swing_high : 0.88;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.75582e+07, 1.89867e+07, 2.3158e+07, 3.5633e+07, 8.35923e+07", \
            "2.2315e+07, 2.36352e+07, 2.75776e+07, 3.96038e+07, 8.69447e+07", \
            "2.76264e+07, 2.92648e+07, 3.42415e+07, 4.86723e+07, 9.50748e+07", \
            "3.01966e+07, 3.21248e+07, 3.82892e+07, 5.783e+07, 1.19536e+08", \
            "2.66245e+07, 2.87028e+07, 3.55499e+07, 5.89904e+07, 1.40913e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.90015e+07, 2.06392e+07, 2.66993e+07, 5.13256e+07, 1.65032e+08", \
            "2.56488e+07, 2.68829e+07, 3.18334e+07, 5.38935e+07, 1.65403e+08", \
            "5.69236e+07, 5.76624e+07, 6.07631e+07, 7.59585e+07, 1.73663e+08", \
            "1.68168e+08, 1.68534e+08, 1.70344e+08, 1.82211e+08, 2.50503e+08", \
            "4.95418e+08, 4.95521e+08, 4.96032e+08, 5.00388e+08, 5.52759e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.76266e+07, 1.90208e+07, 2.31155e+07, 3.49957e+07, 7.9019e+07", \
            "2.25046e+07, 2.37994e+07, 2.76628e+07, 3.91909e+07, 8.26728e+07", \
            "2.87055e+07, 3.0325e+07, 3.52234e+07, 4.92483e+07, 9.24273e+07", \
            "3.50099e+07, 3.69163e+07, 4.29997e+07, 6.21544e+07, 1.2148e+08", \
            "4.22044e+07, 4.42669e+07, 5.10466e+07, 7.41281e+07, 1.53957e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.91922e+07, 2.0801e+07, 2.63154e+07, 4.83484e+07, 1.50391e+08", \
            "2.64828e+07, 2.76636e+07, 3.20518e+07, 5.1486e+07, 1.50969e+08", \
            "5.88657e+07, 5.95473e+07, 6.23691e+07, 7.5511e+07, 1.61145e+08", \
            "1.71584e+08, 1.71984e+08, 1.73806e+08, 1.84949e+08, 2.44931e+08", \
            "4.98964e+08, 4.99099e+08, 4.99715e+08, 5.04585e+08, 5.54833e+08" \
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
            "1.46262e-05, 1.51308e-05, 1.75386e-05, 2.88918e-05, 8.21862e-05", \
            "1.8445e-05, 1.876e-05, 2.03746e-05, 3.0274e-05, 8.21806e-05", \
            "3.98957e-05, 3.97919e-05, 4.00259e-05, 4.55453e-05, 9.06059e-05", \
            "0.000128385, 0.000127981, 0.000127013, 0.00012642, 0.000150262", \
            "0.000390909, 0.000390384, 0.000388755, 0.000384199, 0.000383228" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.64042e-05, 2.27238e-05, 1.1034e-05, -2.79642e-05, -0.000183398", \
            "3.02788e-05, 2.63716e-05, 1.40416e-05, -2.63252e-05, -0.000183138", \
            "5.19215e-05, 4.76483e-05, 3.39863e-05, -1.05979e-05, -0.000174274", \
            "0.000140599, 0.000136026, 0.000121101, 7.04899e-05, -0.000114288", \
            "0.000403187, 0.000398493, 0.000382965, 0.000328439, 0.000119071" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    /* does not switch at tt_025C_0v06: A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0.0231 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0.0222 V, down 0.06 V) */
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    dont_use : true;
    swalt_noswitch : "A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0.0231 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0.0222 V, down 0.06 V)";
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
    /* does not switch at tt_025C_0v06: A->Y (!B): swing: Y spans 0.00374 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0 V, down 0.0342 V); B->Y (!A): swing: Y spans 0.00355 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0 V, down 0.0336 V) */
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    dont_use : true;
    swalt_noswitch : "A->Y (!B): swing: Y spans 0.00374 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0 V, down 0.0342 V); B->Y (!A): swing: Y spans 0.00355 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0 V, down 0.0336 V)";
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
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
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
      capacitance : 0.00320992;
      rise_capacitance : 0.00320943;
      fall_capacitance : 0.0032104;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.021;
      max_transition : 7.5e+08;
      swalt_swing_low : 0.13;
      swalt_swing_high : 0.86;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "2.39976e+08, 2.43256e+08, 2.54274e+08, 2.93906e+08, 4.58668e+08", \
            "2.45747e+08, 2.49008e+08, 2.59954e+08, 2.9931e+08, 4.63429e+08", \
            "2.67345e+08, 2.70481e+08, 2.81062e+08, 3.1928e+08, 4.80234e+08", \
            "3.69598e+08, 3.72462e+08, 3.82118e+08, 4.17122e+08, 5.66809e+08", \
            "7.02639e+08, 7.05233e+08, 7.13965e+08, 7.45453e+08, 8.79466e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "2.71883e+08, 2.75771e+08, 2.8882e+08, 3.35754e+08, 5.31183e+08", \
            "2.71849e+08, 2.7575e+08, 2.88796e+08, 3.35739e+08, 5.31192e+08", \
            "2.71863e+08, 2.75755e+08, 2.88809e+08, 3.35739e+08, 5.31187e+08", \
            "2.87254e+08, 2.90749e+08, 3.02545e+08, 3.45536e+08, 5.32248e+08", \
            "3.9646e+08, 3.99527e+08, 4.09748e+08, 4.46838e+08, 6.07641e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "2.88994e+08, 2.93056e+08, 3.06574e+08, 3.55179e+08, 5.574e+08", \
            "2.94747e+08, 2.98778e+08, 3.12205e+08, 3.60536e+08, 5.62073e+08", \
            "3.16277e+08, 3.20195e+08, 3.33248e+08, 3.80372e+08, 5.78608e+08", \
            "4.19534e+08, 4.23135e+08, 4.35155e+08, 4.78739e+08, 6.64876e+08", \
            "7.614e+08, 7.64613e+08, 7.75316e+08, 8.14178e+08, 9.81511e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "3.2753e+08, 3.32238e+08, 3.4786e+08, 4.04021e+08, 6.38042e+08", \
            "3.27524e+08, 3.32235e+08, 3.47859e+08, 4.04031e+08, 6.3804e+08", \
            "3.27525e+08, 3.32228e+08, 3.47843e+08, 4.04032e+08, 6.38036e+08", \
            "3.5202e+08, 3.56248e+08, 3.703e+08, 4.21471e+08, 6.42491e+08", \
            "4.90964e+08, 4.94634e+08, 5.06851e+08, 5.51354e+08, 7.45021e+08" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "0.000464067, 0.000470507, 0.000491932, 0.000569327, 0.000891526", \
            "0.000466837, 0.000473276, 0.000494579, 0.000571545, 0.000892587", \
            "0.000486635, 0.000492832, 0.000513532, 0.000588447, 0.000904", \
            "0.000604074, 0.000609789, 0.000628798, 0.000697803, 0.000993091", \
            "0.00101849, 0.0010236, 0.00104062, 0.00110244, 0.00136708" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.000105, 0.00042, 0.00147, 0.00525, 0.021");
          values ( \
            "0.000519728, 0.000526196, 0.000547152, 0.000622718, 0.000937512", \
            "0.000521201, 0.000527608, 0.000548507, 0.000623659, 0.000937445", \
            "0.000536451, 0.000542678, 0.000562976, 0.000636325, 0.000945183", \
            "0.000632206, 0.000637953, 0.000656687, 0.000724444, 0.00101472", \
            "0.000982543, 0.000987627, 0.00100401, 0.00106383, 0.00132324" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k1) {
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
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
      capacitance : 0.00299522;
      rise_capacitance : 0.00300032;
      fall_capacitance : 0.00299013;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
      swalt_swing_low : 0.12;
      swalt_swing_high : 0.87;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.67317e+07, 2.99305e+07, 4.03139e+07, 7.69198e+07, 2.289e+08", \
            "3.29597e+07, 3.6023e+07, 4.60418e+07, 8.20522e+07, 2.33531e+08", \
            "4.87405e+07, 5.24591e+07, 6.33516e+07, 9.79645e+07, 2.46938e+08", \
            "7.83829e+07, 8.44498e+07, 1.0231e+08, 1.52152e+08, 3.01936e+08", \
            "1.22063e+08, 1.31593e+08, 1.59731e+08, 2.38493e+08, 4.55276e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3.5718e+07, 4.1755e+07, 6.23848e+07, 1.39103e+08, 4.63885e+08", \
            "4.04138e+07, 4.57615e+07, 6.48325e+07, 1.39525e+08, 4.63884e+08", \
            "6.32187e+07, 6.7666e+07, 8.36815e+07, 1.49506e+08, 4.63981e+08", \
            "1.38238e+08, 1.44808e+08, 1.64491e+08, 2.23047e+08, 4.97102e+08", \
            "3.01429e+08, 3.12369e+08, 3.45576e+08, 4.3808e+08, 6.99798e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.70125e+07, 3.02187e+07, 4.05466e+07, 7.66685e+07, 2.26051e+08", \
            "3.34764e+07, 3.65359e+07, 4.65024e+07, 8.20275e+07, 2.3091e+08", \
            "5.06014e+07, 5.42569e+07, 6.49391e+07, 9.88989e+07, 2.45157e+08", \
            "8.62129e+07, 9.21987e+07, 1.0978e+08, 1.58494e+08, 3.0403e+08", \
            "1.48242e+08, 1.5757e+08, 1.85249e+08, 2.62477e+08, 4.73505e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3.58494e+07, 4.15794e+07, 6.11092e+07, 1.33375e+08, 4.39966e+08", \
            "4.14746e+07, 4.64524e+07, 6.41908e+07, 1.33999e+08, 4.39973e+08", \
            "6.66987e+07, 7.07951e+07, 8.5466e+07, 1.46154e+08, 4.4024e+08", \
            "1.49916e+08, 1.56176e+08, 1.74674e+08, 2.28515e+08, 4.80592e+08", \
            "3.34046e+08, 3.45097e+08, 3.77697e+08, 4.66123e+08, 7.08501e+08" \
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
            "2.49902e-05, 2.8235e-05, 3.9011e-05, 7.826e-05, 0.000242641", \
            "2.91071e-05, 3.21635e-05, 4.23845e-05, 8.07737e-05, 0.000244481", \
            "4.73066e-05, 5.00036e-05, 5.9081e-05, 9.44486e-05, 0.000253969", \
            "0.000115818, 0.000118496, 0.000127321, 0.000159323, 0.000304381", \
            "0.000310175, 0.000313087, 0.000322439, 0.000355108, 0.000489799" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3.56966e-05, 3.48476e-05, 3.24158e-05, 2.3804e-05, -1.10854e-05", \
            "3.95741e-05, 3.85505e-05, 3.55859e-05, 2.61389e-05, -9.52932e-06", \
            "5.74053e-05, 5.59539e-05, 5.17659e-05, 3.90375e-05, -8.5715e-07", \
            "0.000125308, 0.000123824, 0.000119124, 0.000102391, 4.6671e-05", \
            "0.000318944, 0.0003176, 0.000313255, 0.000296569, 0.000227833" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k1o5) {
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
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
      capacitance : 0.0147801;
      rise_capacitance : 0.0147564;
      fall_capacitance : 0.0148037;
      max_transition : 7.5e+08;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 7.5e+08;
      swalt_swing_low : 0.12;
      swalt_swing_high : 0.87;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.87322e+07, 2.06855e+07, 2.73507e+07, 5.18169e+07, 1.54637e+08", \
            "2.31067e+07, 2.50766e+07, 3.15096e+07, 5.5448e+07, 1.57881e+08", \
            "2.99515e+07, 3.26478e+07, 4.08443e+07, 6.57215e+07, 1.66028e+08", \
            "3.63852e+07, 4.03847e+07, 5.26268e+07, 8.90867e+07, 2.01017e+08", \
            "3.61329e+07, 4.14453e+07, 5.8067e+07, 1.09287e+08, 2.66416e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.79506e+07, 3.27689e+07, 4.90812e+07, 1.08988e+08, 3.60184e+08", \
            "3.42945e+07, 3.83688e+07, 5.2852e+07, 1.09944e+08, 3.60179e+08", \
            "6.09055e+07, 6.38266e+07, 7.49065e+07, 1.23702e+08, 3.61894e+08", \
            "1.59668e+08, 1.62704e+08, 1.73616e+08, 2.12835e+08, 4.09827e+08", \
            "4.55649e+08, 4.56399e+08, 4.60667e+08, 4.93267e+08, 6.60015e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.83349e+07, 2.01625e+07, 2.63246e+07, 4.89752e+07, 1.44239e+08", \
            "2.323e+07, 2.50857e+07, 3.10799e+07, 5.32287e+07, 1.4811e+08", \
            "3.13128e+07, 3.39242e+07, 4.17995e+07, 6.52517e+07, 1.58126e+08", \
            "4.22881e+07, 4.61816e+07, 5.81083e+07, 9.33276e+07, 1.99212e+08", \
            "5.53768e+07, 6.05525e+07, 7.68016e+07, 1.26651e+08, 2.78259e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.62883e+07, 3.0684e+07, 4.52999e+07, 9.95914e+07, 3.28368e+08", \
            "3.37949e+07, 3.7374e+07, 5.00923e+07, 1.01104e+08, 3.28365e+08", \
            "6.23452e+07, 6.49475e+07, 7.45051e+07, 1.17269e+08, 3.3119e+08", \
            "1.63583e+08, 1.6664e+08, 1.77064e+08, 2.12875e+08, 3.86347e+08", \
            "4.59053e+08, 4.60171e+08, 4.65979e+08, 5.00837e+08, 6.54815e+08" \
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
            "1.49776e-05, 1.77142e-05, 2.6905e-05, 6.06298e-05, 0.000201586", \
            "3.32432e-05, 3.59084e-05, 4.47176e-05, 7.78766e-05, 0.000218277", \
            "9.63516e-05, 9.8541e-05, 0.000106092, 0.000136537, 0.000273664", \
            "0.000335862, 0.00033716, 0.000342037, 0.000364918, 0.000486603", \
            "0.00103732, 0.00103772, 0.00103966, 0.00105217, 0.00114246" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6.54298e-05, 6.3931e-05, 5.94394e-05, 4.35004e-05, -2.10494e-05", \
            "8.38268e-05, 8.22242e-05, 7.73996e-05, 6.09434e-05, -4.1968e-06", \
            "0.000146707, 0.000144673, 0.00013856, 0.000119236, 5.06868e-05", \
            "0.000385786, 0.000382718, 0.000373738, 0.000346345, 0.000261432", \
            "0.00108714, 0.00108316, 0.00107102, 0.00103248, 0.000913922" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    /* does not switch at tt_025C_0v06: transition: Y follows the function at reduced swing (17%..81% of VDD), but with the input at max_transition 7.5e+08 ns its slowest transition at the smallest load index, 0.0005 pF, is 1.066e+09 ns, past max_transition: no load keeps it within */
    area : 11.2608;
    cell_footprint : "swalt_st6";
    dont_use : true;
    swalt_noswitch : "transition: Y follows the function at reduced swing (17%..81% of VDD), but with the input at max_transition 7.5e+08 ns its slowest transition at the smallest load index, 0.0005 pF, is 1.066e+09 ns, past max_transition: no load keeps it within";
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
  cell (swalt_ring) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs (make oscillators gives its frequency); at !EN it holds still, Y = 0. Leakage: that state alone; oscillating it draws its switching current, no leakage. */
    area : 35.6592;
    cell_footprint : "swalt_ring";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 3.45333e-06;
    leakage_power () {
      when : "!EN";
      value : 3.45333e-06;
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
      capacitance : 0.00464706;
      rise_capacitance : 0.00464679;
      fall_capacitance : 0.00464733;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      swalt_swing_low : 0.14;
    }
  }
  cell (swalt_relosc) {
    /* an oscillator: EN = 1 starts it and Y is an unclocked source, no function and no timing arcs (make oscillators gives its frequency); at !EN it holds still, Y = 0. Leakage: that state alone; oscillating it draws its switching current, no leakage. */
    area : 58.1808;
    cell_footprint : "swalt_relosc";
    dont_use : true;
    swalt_noswitch : "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)";
    swalt_static : "!EN&!Y";
    cell_leakage_power : 2.43576e-06;
    leakage_power () {
      when : "!EN";
      value : 2.43576e-06;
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
      capacitance : 0.00512132;
      rise_capacitance : 0.00512226;
      fall_capacitance : 0.00512039;
      max_transition : 7.5e+08;
    }
    pin (Y) {
      /* an unclocked source: no function, no timing arcs */
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      swalt_swing_low : 0.13;
    }
  }
}
