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
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at input slew
 *   7.5e+07 ns and the pin's smallest load: along the pin's first arc; for a cell that does
 *   not switch, with the other inputs at 0 and the output starting in the level the function gives there.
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
      capacitance : 0.00291945;
      rise_capacitance : 0.00292497;
      fall_capacitance : 0.00291393;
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
            "4.94277e+06, 6.53044e+06, 1.19831e+07, 3.18802e+07, 1.15012e+08", \
            "7.68908e+06, 1.03667e+07, 1.73115e+07, 3.61431e+07, 1.18472e+08", \
            "1.00273e+07, 1.35193e+07, 2.36298e+07, 4.98948e+07, 1.28952e+08", \
            "1.58044e+07, 1.97549e+07, 3.22718e+07, 7.05324e+07, 1.77829e+08", \
            "3.15664e+07, 3.56165e+07, 4.89647e+07, 9.44391e+07, 2.47903e+08" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.42387e+06, 1.06476e+07, 2.22014e+07, 6.59911e+07, 2.48378e+08", \
            "2.33378e+07, 2.46811e+07, 3.14353e+07, 6.84107e+07, 2.48377e+08", \
            "6.59623e+07, 6.70121e+07, 7.16556e+07, 9.47118e+07, 2.5267e+08", \
            "2.17875e+08, 2.18164e+08, 2.203e+08, 2.36208e+08, 3.36852e+08", \
            "6.53242e+08, 6.53325e+08, 6.53924e+08, 6.60983e+08, 7.29162e+08" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "4.56581e+06, 5.98014e+06, 1.08384e+07, 2.85002e+07, 1.02386e+08", \
            "6.07853e+06, 8.73376e+06, 1.55899e+07, 3.27432e+07, 1.05901e+08", \
            "5.27731e+06, 8.74646e+06, 1.87881e+07, 4.47534e+07, 1.16374e+08", \
            "61506, 3.992e+06, 1.64359e+07, 5.4446e+07, 1.6051e+08", \
            "-1.56202e+07, -1.15871e+07, 1.72869e+06, 4.69447e+07, 1.99369e+08" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.13301e+06, 9.61205e+06, 1.9748e+07, 5.83298e+07, 2.19628e+08", \
            "2.34045e+07, 2.48127e+07, 3.03725e+07, 6.19294e+07, 2.19628e+08", \
            "6.60414e+07, 6.71362e+07, 7.18993e+07, 9.142e+07, 2.27004e+08", \
            "2.17949e+08, 2.18279e+08, 2.20596e+08, 2.36949e+08, 3.22545e+08", \
            "6.53301e+08, 6.53434e+08, 6.54193e+08, 6.6187e+08, 7.31878e+08" \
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
            "2.71215e-05, 2.85563e-05, 3.31617e-05, 4.97157e-05, 0.00011868", \
            "3.05367e-05, 3.11454e-05, 3.41304e-05, 4.89988e-05, 0.000116998", \
            "4.17917e-05, 4.18542e-05, 4.27747e-05, 5.26106e-05, 0.000115203", \
            "8.27986e-05, 8.25433e-05, 8.18176e-05, 8.37764e-05, 0.000125519", \
            "0.000200618, 0.000200264, 0.000198891, 0.000196033, 0.000208132" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("5e+06, 2.5e+07, 7.5e+07, 2.5e+08, 7.5e+08");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.58821e-05, 1.28377e-05, 2.82133e-06, -3.33761e-05, -0.000184274", \
            "1.92307e-05, 1.53775e-05, 3.84006e-06, -3.40433e-05, -0.000185912", \
            "3.04448e-05, 2.60192e-05, 1.24154e-05, -3.04096e-05, -0.000187692", \
            "7.14612e-05, 6.67116e-05, 5.14638e-05, 7.87225e-07, -0.000177274", \
            "0.000189266, 0.00018442, 0.000168519, 0.000113048, -9.44825e-05" \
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
      capacitance : 0.00338055;
      rise_capacitance : 0.00337983;
      fall_capacitance : 0.00338127;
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
      capacitance : 0.00256971;
      rise_capacitance : 0.00257605;
      fall_capacitance : 0.00256337;
      max_transition : 7.5e+08;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00267981;
      rise_capacitance : 0.00268498;
      fall_capacitance : 0.00267463;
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
      capacitance : 0.00298208;
      rise_capacitance : 0.00299042;
      fall_capacitance : 0.00297375;
      max_transition : 7.5e+08;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00292653;
      rise_capacitance : 0.00291945;
      fall_capacitance : 0.0029336;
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
      capacitance : 0.003205;
      rise_capacitance : 0.00319918;
      fall_capacitance : 0.00321082;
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
      capacitance : 0.0029895;
      rise_capacitance : 0.00298915;
      fall_capacitance : 0.00298985;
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
      capacitance : 0.0147721;
      rise_capacitance : 0.014743;
      fall_capacitance : 0.0148012;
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
      capacitance : 0.00642266;
      rise_capacitance : 0.0064608;
      fall_capacitance : 0.00638452;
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
