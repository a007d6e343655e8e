/* SWALT standard cells, corner tt_025C_0v20: SKY130 tt models, 25 C, 0.2 V.
 * Made by characterisation/char.py (one cell at a time, no cell has code of its own; pins and functions from
 * cells/cells.toml) and libwrite.py, from ngspice runs on the Magic-extracted R+C netlists
 * (swalt_inv_1.pex.spice, swalt_buf_2.pex.spice, swalt_nand2_1.pex.spice, swalt_nor2_1.pex.spice, swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice, swalt_tist_k1o5.pex.spice, swalt_st6.pex.spice). Do not edit: regenerate.
 * Operating range: a cell switches at this corner when, along each arc, a DC sweep of the input up and
 *   down and a transient (input edges of the largest slew index) both flip the output the way the function
 *   says, to within 10 % of VDD of each rail. A cell that does not switch carries
 *   dont_use, no timing, and swalt_noswitch: the measured reason.
 * Limits of this low-supply corner (the spec's [limits] hold at the block corners only), from what the
 *   cells can drive here. The unit inverter swalt_inv_1 drives 2.28e-12 A here (mean of pull-down and
 *   pull-up, output held at the far rail) against 0.000227 A at tt_025C_1v80: the time it takes to
 *   swing a load, C x VDD / I, is 1.11e+07 times as long (characterisation/timescale.py). Every time of the
 *   characterisation (slew indices, edge holds, time step) is the block corners' times x the time scale
 *   2e+07, the first 1-2-5 step at or above that ratio, and so is default_max_transition:
 *   1.5 ns x 2e+07 = 3e+07 ns. In that time the cells
 *   drive what they drive at the block corners in 1.5 ns, so default_max_capacitance stays
 *   0.1 pF and default_max_fanout 8; an output pin whose slowest transition
 *   would pass max_transition first has its own, lower, max_capacitance.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 *   (slew_derate_from_library 1). Every table carries its own indices: slews end at max_transition, loads
 *   at the output pin's max_capacitance (0.005, 0.02, 0.07, 0.25, 1 of it). An output
 *   pin's max_capacitance is the default, or lower where its slowest transition would reach max_transition
 *   first (the load where it does, from loads 0.05 and 0.1 pF, cut to 2 digits).
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at the pin's
 *   smallest load: along the pin's first arc at input slew 3e+06 ns; for a cell that does not
 *   switch, at input slew 3e+07 ns (the operating range's edges), with the other inputs at 0 and the
 *   output starting in the level the function gives there.
 * Leakage per state, supply side. Where a cell holds both output levels at an input state (a Schmitt
 *   trigger whose window is wider than the supply), one state per output level, the output named in when.
 * Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition, pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input source)
 *   over the edge window: the input ramp plus 2.4e+08 ns (swalt_edge_hold_ns), after which the output is within
 *   0.1 % of VDD of its DC level (the operating point of the state after the edge). value = E_supply - the static power of the input state before
 *   the edge x the time to the input's 50 % point - that of the state after it x the rest of the window
 *   - C x VDD^2 / 2, C = the load index. C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads.
 *   The window is part of the figure's definition: an inner node that a pass device leaves slowly (the
 *   stack node of nor2 after A rises) still draws charge, decaying as 1/t, when the output has settled.
 */
library (swalt_tt_025C_0v20) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  define (swalt_noswitch, cell, string);
  define (swalt_edge_hold_ns, library, float);
  swalt_edge_hold_ns : 2.4e+08;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.2;
  operating_conditions (tt_025C_0v20) {
    process : 1;
    temperature : 25;
    voltage : 0.2;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_0v20;
  voltage_map (VPWR, 0.2);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.2);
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
  default_max_transition : 3e+07;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  cell (swalt_inv_1) {
    area : 5.6304;
    cell_footprint : "swalt_inv";
    cell_leakage_power : 1.43633e-06;
    leakage_power () {
      when : "!A";
      value : 1.52959e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 1.34306e-06;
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
      capacitance : 0.0029568;
      rise_capacitance : 0.00295662;
      fall_capacitance : 0.00295699;
      max_transition : 3e+07;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "280932, 360972, 623705, 1.56059e+06, 5.45658e+06", \
            "685345, 795628, 1.05897e+06, 1.99583e+06, 5.89269e+06", \
            "1.25103e+06, 1.52602e+06, 2.08556e+06, 3.09752e+06, 6.98708e+06", \
            "2.20007e+06, 2.78389e+06, 4.12065e+06, 6.5707e+06, 1.08514e+07", \
            "3.5725e+06, 4.56922e+06, 7.0124e+06, 1.21962e+07, 2.13781e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "175408, 275568, 612406, 1.82288e+06, 6.8633e+06", \
            "337957, 373238, 623183, 1.82298e+06, 6.86329e+06", \
            "900308, 991238, 1.11821e+06, 1.87844e+06, 6.86319e+06", \
            "2.21171e+06, 2.53597e+06, 3.12803e+06, 3.78011e+06, 6.97733e+06", \
            "4.75169e+06, 5.46564e+06, 7.00458e+06, 9.44452e+06, 1.173e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "249726, 314139, 526360, 1.284e+06, 4.43547e+06", \
            "636280, 743904, 968695, 1.72591e+06, 4.87779e+06", \
            "1.12494e+06, 1.39368e+06, 1.9402e+06, 2.84161e+06, 5.98699e+06", \
            "1.82725e+06, 2.3986e+06, 3.70566e+06, 6.09818e+06, 9.89725e+06", \
            "2.51595e+06, 3.49422e+06, 5.88792e+06, 1.09581e+07, 1.9922e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "145503, 228403, 507214, 1.51189e+06, 5.69164e+06", \
            "338665, 360502, 535828, 1.51142e+06, 5.69154e+06", \
            "904254, 993569, 1.11605e+06, 1.6288e+06, 5.69148e+06", \
            "2.22565e+06, 2.54818e+06, 3.13432e+06, 3.77146e+06, 5.98399e+06", \
            "4.78917e+06, 5.5052e+06, 7.04124e+06, 9.46027e+06, 1.16651e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000117524, 0.000148169, 0.000248758, 0.000608456, 0.00210323", \
            "0.000117446, 0.00014707, 0.000246639, 0.000606472, 0.00210163", \
            "0.000130975, 0.000158125, 0.000252345, 0.000606978, 0.00209933", \
            "0.00019498, 0.000217817, 0.000301944, 0.000634946, 0.00210473", \
            "0.000396293, 0.000413968, 0.000483354, 0.000780104, 0.00218002" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.25678e-05, -5.17324e-05, -0.00015074, -0.000510417, -0.00201167", \
            "-2.21843e-05, -5.24455e-05, -0.000152383, -0.00051207, -0.00201308", \
            "-8.15908e-06, -4.09013e-05, -0.00014578, -0.000510975, -0.00201503", \
            "5.71026e-05, 2.03046e-05, -9.5022e-05, -0.000480669, -0.00200836", \
            "0.000260046, 0.000218763, 9.01504e-05, -0.000330653, -0.00192794" \
          );
        }
      }
    }
  }
  cell (swalt_buf_2) {
    area : 9.384;
    cell_footprint : "swalt_buf";
    cell_leakage_power : 4.06421e-06;
    leakage_power () {
      when : "!A";
      value : 3.96888e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 4.15955e-06;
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
      capacitance : 0.00344167;
      rise_capacitance : 0.00344252;
      fall_capacitance : 0.00344083;
      max_transition : 3e+07;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "941380, 996458, 1.15084e+06, 1.63729e+06, 3.59543e+06", \
            "1.37962e+06, 1.43399e+06, 1.58687e+06, 2.07269e+06, 4.03315e+06", \
            "2.44918e+06, 2.50874e+06, 2.66548e+06, 3.1487e+06, 5.10806e+06", \
            "4.59048e+06, 4.72164e+06, 5.0284e+06, 5.67094e+06, 7.65446e+06", \
            "7.20054e+06, 7.424e+06, 7.97752e+06, 9.09353e+06, 1.15243e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "243663, 286958, 438121, 1.02882e+06, 3.55089e+06", \
            "244723, 287277, 439086, 1.029e+06, 3.55088e+06", \
            "307077, 336989, 463399, 1.03088e+06, 3.5506e+06", \
            "828303, 865288, 955965, 1.3309e+06, 3.61072e+06", \
            "1.67835e+06, 1.77172e+06, 1.97152e+06, 2.33918e+06, 4.25862e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.03622e+06, 1.08955e+06, 1.23051e+06, 1.63818e+06, 3.22833e+06", \
            "1.46668e+06, 1.51981e+06, 1.65969e+06, 2.06692e+06, 3.65853e+06", \
            "2.5496e+06, 2.60538e+06, 2.74792e+06, 3.15435e+06, 4.74528e+06", \
            "4.89695e+06, 5.02542e+06, 5.31999e+06, 5.90607e+06, 7.54766e+06", \
            "8.10329e+06, 8.32129e+06, 8.85985e+06, 9.92502e+06, 1.20652e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "258682, 294315, 411850, 884383, 2.97081e+06", \
            "260223, 293670, 413686, 884698, 2.97091e+06", \
            "307950, 331420, 432511, 888678, 2.97114e+06", \
            "844483, 878862, 947839, 1.22684e+06, 3.04948e+06", \
            "1.71376e+06, 1.80412e+06, 1.98806e+06, 2.28184e+06, 3.7702e+06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00021787, 0.000249387, 0.000352345, 0.000715202, 0.00221084", \
            "0.00021416, 0.000245149, 0.000346759, 0.000709074, 0.00220661", \
            "0.00022345, 0.000252942, 0.000351837, 0.000711503, 0.00220886", \
            "0.000307757, 0.000333582, 0.000425099, 0.000773904, 0.00225993", \
            "0.000579242, 0.000600348, 0.000680192, 0.00100761, 0.00246812" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000336973, 0.000308168, 0.000211264, -0.000145358, -0.00164662", \
            "0.000333355, 0.000304125, 0.000206104, -0.000151044, -0.00165079", \
            "0.000343581, 0.000312958, 0.000212248, -0.000147644, -0.00164776", \
            "0.000429595, 0.000395382, 0.000286738, -8.50453e-05, -0.00159608", \
            "0.000702993, 0.000664193, 0.000544143, 0.000150867, -0.00138771" \
          );
        }
      }
    }
  }
  cell (swalt_nand2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nand2";
    cell_leakage_power : 1.58139e-06;
    leakage_power () {
      when : "!A&!B";
      value : 8.13828e-07;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.52479e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.5565e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 2.43044e-06;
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
      capacitance : 0.00306938;
      rise_capacitance : 0.00306941;
      fall_capacitance : 0.00306935;
      max_transition : 3e+07;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00293916;
      rise_capacitance : 0.00293941;
      fall_capacitance : 0.00293891;
      max_transition : 3e+07;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "320240, 400088, 661268, 1.59357e+06, 5.47048e+06", \
            "740217, 834204, 1.09403e+06, 2.02712e+06, 5.90506e+06", \
            "1.36922e+06, 1.61206e+06, 2.13058e+06, 3.12307e+06, 6.99466e+06", \
            "2.38151e+06, 2.91689e+06, 4.18694e+06, 6.58575e+06, 1.08413e+07", \
            "3.67711e+06, 4.6092e+06, 6.96929e+06, 1.21002e+07, 2.12926e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "220312, 320239, 655638, 1.86351e+06, 6.88996e+06", \
            "349376, 396787, 662214, 1.86352e+06, 6.88995e+06", \
            "961677, 1.03216e+06, 1.13767e+06, 1.9155e+06, 6.88994e+06", \
            "2.43194e+06, 2.70952e+06, 3.24039e+06, 3.84401e+06, 7.01198e+06", \
            "5.25683e+06, 5.90022e+06, 7.3435e+06, 9.69724e+06, 1.19015e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "454065, 593208, 1.04968e+06, 2.68044e+06, 9.46285e+06", \
            "805585, 941472, 1.39375e+06, 3.02422e+06, 9.80782e+06", \
            "1.39926e+06, 1.66948e+06, 2.29415e+06, 3.91e+06, 1.06783e+07", \
            "2.35753e+06, 2.90742e+06, 4.24656e+06, 6.9918e+06, 1.37939e+07", \
            "3.55872e+06, 4.49466e+06, 6.88534e+06, 1.22375e+07, 2.29057e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "388968, 561359, 1.1445e+06, 3.24643e+06, 1.20004e+07", \
            "474408, 603787, 1.14492e+06, 3.24645e+06, 1.20005e+07", \
            "1.06006e+06, 1.17676e+06, 1.47931e+06, 3.25316e+06, 1.20004e+07", \
            "2.52184e+06, 2.84087e+06, 3.51424e+06, 4.69863e+06, 1.20056e+07", \
            "5.35019e+06, 6.03325e+06, 7.6043e+06, 1.04546e+07, 1.54482e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000130639, 0.000161081, 0.000260691, 0.000620261, 0.0021116", \
            "0.000129037, 0.000158873, 0.000258398, 0.000618064, 0.00210986", \
            "0.000140599, 0.00016814, 0.000262562, 0.000617486, 0.00210684", \
            "0.000201108, 0.000224542, 0.000309354, 0.000642255, 0.0021093", \
            "0.0003962, 0.00041466, 0.000485055, 0.000781725, 0.00217755" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-6.55872e-06, -3.6045e-05, -0.00013544, -0.000496133, -0.00200184", \
            "-7.41584e-06, -3.75859e-05, -0.000137644, -0.000498182, -0.00200354", \
            "4.75955e-06, -2.76818e-05, -0.000132314, -0.000498111, -0.00200628", \
            "6.65733e-05, 3.02685e-05, -8.45441e-05, -0.000470652, -0.00200249", \
            "0.000263391, 0.000222681, 9.47279e-05, -0.000326615, -0.00192894" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "352744, 434710, 700862, 1.64046e+06, 5.52476e+06", \
            "787222, 870551, 1.1351e+06, 2.07457e+06, 5.95904e+06", \
            "1.51653e+06, 1.72759e+06, 2.19743e+06, 3.17193e+06, 7.04934e+06", \
            "2.72067e+06, 3.2057e+06, 4.38665e+06, 6.68086e+06, 1.08979e+07", \
            "4.23886e+06, 5.10843e+06, 7.35483e+06, 1.23337e+07, 2.13836e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "255677, 358341, 699314, 1.91644e+06, 6.95388e+06", \
            "345782, 410706, 701993, 1.91637e+06, 6.95392e+06", \
            "943825, 1.01371e+06, 1.12873e+06, 1.96004e+06, 6.95393e+06", \
            "2.4591e+06, 2.72546e+06, 3.2383e+06, 3.83408e+06, 7.06862e+06", \
            "5.30519e+06, 5.94573e+06, 7.37825e+06, 9.70785e+06, 1.19038e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "530605, 667228, 1.12099e+06, 2.74976e+06, 9.53122e+06", \
            "928040, 1.06476e+06, 1.519e+06, 3.14924e+06, 9.93182e+06", \
            "1.6224e+06, 1.86845e+06, 2.44825e+06, 4.07296e+06, 1.08513e+07", \
            "2.67336e+06, 3.2206e+06, 4.54752e+06, 7.24589e+06, 1.40789e+07", \
            "4.08855e+06, 5.03628e+06, 7.45648e+06, 1.28383e+07, 2.34311e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "388844, 561313, 1.1446e+06, 3.24653e+06, 1.20005e+07", \
            "407084, 566077, 1.14465e+06, 3.24646e+06, 1.20004e+07", \
            "882426, 1.00167e+06, 1.35741e+06, 3.24654e+06, 1.20004e+07", \
            "2.42815e+06, 2.69982e+06, 3.3022e+06, 4.476e+06, 1.20004e+07", \
            "5.30345e+06, 5.90991e+06, 7.35174e+06, 1.00274e+07, 1.50389e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000169352, 0.000199223, 0.000298529, 0.00065737, 0.00214899", \
            "0.000167935, 0.000197543, 0.00029655, 0.000655401, 0.00214711", \
            "0.000177614, 0.000205607, 0.000300799, 0.000655361, 0.00214433", \
            "0.000233576, 0.000258306, 0.000345319, 0.000680132, 0.00214746", \
            "0.000418326, 0.000439133, 0.000514222, 0.000816877, 0.00221622" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-6.80465e-06, -3.68055e-05, -0.000136831, -0.000497944, -0.00200382", \
            "-9.26297e-06, -3.92524e-05, -0.000139193, -0.000499984, -0.0020056", \
            "-5.02117e-06, -3.63526e-05, -0.000138777, -0.000502147, -0.00200907", \
            "4.53166e-05, 9.67505e-06, -0.000103201, -0.000484712, -0.00201029", \
            "0.000229455, 0.000189032, 6.19584e-05, -0.000356556, -0.00195106" \
          );
        }
      }
    }
  }
  cell (swalt_nor2_1) {
    area : 7.5072;
    cell_footprint : "swalt_nor2";
    cell_leakage_power : 1.5525e-06;
    leakage_power () {
      when : "!A&!B";
      value : 2.80836e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.33958e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.33882e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&B";
      value : 7.2325e-07;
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
      capacitance : 0.00312335;
      rise_capacitance : 0.00312364;
      fall_capacitance : 0.00312306;
      max_transition : 3e+07;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00310012;
      rise_capacitance : 0.00310013;
      fall_capacitance : 0.0031001;
      max_transition : 3e+07;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "598549, 763425, 1.30466e+06, 3.23794e+06, 1.1279e+07", \
            "971981, 1.13593e+06, 1.67843e+06, 3.61622e+06, 1.16608e+07", \
            "1.68658e+06, 1.95259e+06, 2.58325e+06, 4.50797e+06, 1.25483e+07", \
            "2.93747e+06, 3.49876e+06, 4.86431e+06, 7.69518e+06, 1.56894e+07", \
            "4.94521e+06, 5.90657e+06, 8.36283e+06, 1.38545e+07, 2.49498e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "447537, 651637, 1.33764e+06, 3.80222e+06, 1.40748e+07", \
            "462342, 652912, 1.33662e+06, 3.8022e+06, 1.40748e+07", \
            "935405, 1.06498e+06, 1.50841e+06, 3.80199e+06, 1.40748e+07", \
            "2.44292e+06, 2.73444e+06, 3.38555e+06, 4.80508e+06, 1.40748e+07", \
            "5.2896e+06, 5.91617e+06, 7.40556e+06, 1.02254e+07, 1.64289e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "300168, 366045, 580406, 1.3387e+06, 4.47738e+06", \
            "725942, 807842, 1.02109e+06, 1.77919e+06, 4.91801e+06", \
            "1.34875e+06, 1.56251e+06, 2.03276e+06, 2.89017e+06, 6.02297e+06", \
            "2.23688e+06, 2.72563e+06, 3.90498e+06, 6.17533e+06, 9.91763e+06", \
            "2.97128e+06, 3.84099e+06, 6.07423e+06, 1.09939e+07, 1.98829e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "203505, 287951, 569468, 1.57709e+06, 5.75374e+06", \
            "337328, 375312, 585431, 1.57726e+06, 5.75376e+06", \
            "953588, 1.02146e+06, 1.12516e+06, 1.68255e+06, 5.75369e+06", \
            "2.47689e+06, 2.74555e+06, 3.25803e+06, 3.83789e+06, 6.05292e+06", \
            "5.37199e+06, 6.01526e+06, 7.44788e+06, 9.76044e+06, 1.18663e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000145126, 0.000175203, 0.000275026, 0.000631692, 0.0021144", \
            "0.000141419, 0.000171374, 0.000271457, 0.000628969, 0.00211235", \
            "0.000146291, 0.000174429, 0.000271432, 0.000626022, 0.00210838", \
            "0.000198875, 0.000222582, 0.000308188, 0.000643204, 0.0021064", \
            "0.000384297, 0.000402713, 0.000473007, 0.000769536, 0.0021632" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.014e-06, -2.2657e-05, -0.000122225, -0.000482149, -0.00198323", \
            "5.74462e-06, -2.42582e-05, -0.000124101, -0.000483967, -0.00198492", \
            "1.61501e-05, -1.57233e-05, -0.000119408, -0.000483792, -0.00198757", \
            "7.42148e-05, 3.8894e-05, -7.40452e-05, -0.000457467, -0.00198389", \
            "0.000262963, 0.000223844, 9.92009e-05, -0.00031711, -0.00191218" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "508236, 672843, 1.21425e+06, 3.14777e+06, 1.11889e+07", \
            "860292, 1.02001e+06, 1.55675e+06, 3.4905e+06, 1.15335e+07", \
            "1.53113e+06, 1.81444e+06, 2.47217e+06, 4.37523e+06, 1.24026e+07", \
            "2.74446e+06, 3.31416e+06, 4.70355e+06, 7.5727e+06, 1.55179e+07", \
            "4.66074e+06, 5.62443e+06, 8.08753e+06, 1.36203e+07, 2.47742e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "447992, 651693, 1.33762e+06, 3.80224e+06, 1.40748e+07", \
            "511336, 676964, 1.3372e+06, 3.80225e+06, 1.40748e+07", \
            "1.07379e+06, 1.20038e+06, 1.58986e+06, 3.802e+06, 1.40748e+07", \
            "2.52338e+06, 2.85357e+06, 3.56066e+06, 4.94909e+06, 1.40748e+07", \
            "5.33149e+06, 6.02568e+06, 7.63128e+06, 1.05924e+07, 1.66635e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "276238, 340263, 550781, 1.304e+06, 4.4381e+06", \
            "682443, 775674, 991558, 1.74452e+06, 4.87884e+06", \
            "1.22361e+06, 1.46375e+06, 1.9745e+06, 2.85572e+06, 5.98386e+06", \
            "1.96296e+06, 2.492e+06, 3.74337e+06, 6.0968e+06, 9.87838e+06", \
            "2.51976e+06, 3.44205e+06, 5.76888e+06, 1.08101e+07, 1.98101e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "180308, 263176, 540958, 1.54254e+06, 5.7124e+06", \
            "352380, 377068, 564921, 1.54266e+06, 5.71237e+06", \
            "969536, 1.03971e+06, 1.1414e+06, 1.66036e+06, 5.71248e+06", \
            "2.45211e+06, 2.73135e+06, 3.26047e+06, 3.85006e+06, 6.02186e+06", \
            "5.31604e+06, 5.96636e+06, 7.41445e+06, 9.75322e+06, 1.18739e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000141286, 0.000171375, 0.00027123, 0.000627933, 0.00211065", \
            "0.000140331, 0.0001697, 0.000268853, 0.000625691, 0.00210879", \
            "0.000151842, 0.000178904, 0.000273558, 0.000625275, 0.00210573", \
            "0.000211711, 0.00023489, 0.000318983, 0.000650285, 0.00210796", \
            "0.000404743, 0.000422889, 0.000492428, 0.000786727, 0.00217451" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.0504e-05, -4.99e-05, -0.000149172, -0.000508968, -0.00201024", \
            "-2.11895e-05, -5.12345e-05, -0.000151021, -0.000510761, -0.00201185", \
            "-9.06948e-06, -4.14357e-05, -0.000145783, -0.000510543, -0.00201453", \
            "5.23216e-05, 1.60628e-05, -9.85272e-05, -0.000483637, -0.00201089", \
            "0.0002475, 0.000206864, 7.91852e-05, -0.000341127, -0.00193904" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k5) {
    /* does not switch at tt_025C_0v20: stuck: window wider than the supply, 0.294 V at 0.2 V: both levels of X hold for every A from 0 to 0.2 V (A thresholds: up 0.24 V, down -0.054 V) */
    area : 16.8912;
    cell_footprint : "swalt_tist_k5";
    dont_use : true;
    swalt_noswitch : "stuck: window wider than the supply, 0.294 V at 0.2 V: both levels of X hold for every A from 0 to 0.2 V (A thresholds: up 0.24 V, down -0.054 V)";
    cell_leakage_power : 0.000235142;
    leakage_power () {
      when : "!A&!X";
      value : 9.79296e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A&X";
      value : 0.000409856;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&X";
      value : 8.84656e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A&!X";
      value : 0.000512071;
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
      capacitance : 0.00305216;
      rise_capacitance : 0.00305227;
      fall_capacitance : 0.00305205;
      max_transition : 3e+07;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
    }
  }
  cell (swalt_tist_k1) {
    area : 9.384;
    cell_footprint : "swalt_tist_k1";
    cell_leakage_power : 4.0639e-06;
    leakage_power () {
      when : "!A";
      value : 4.15989e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 3.96792e-06;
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
      capacitance : 0.00298;
      rise_capacitance : 0.0029791;
      fall_capacitance : 0.00298089;
      max_transition : 3e+07;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "2.38179e+06, 2.54141e+06, 2.98212e+06, 4.37093e+06, 1.01521e+07", \
            "2.91288e+06, 3.07289e+06, 3.53275e+06, 4.96761e+06, 1.07353e+07", \
            "4.36906e+06, 4.52321e+06, 4.9803e+06, 6.44658e+06, 1.22536e+07", \
            "9.68599e+06, 9.83635e+06, 1.02935e+07, 1.17844e+07, 1.76409e+07", \
            "2.50169e+07, 2.51895e+07, 2.57024e+07, 2.72878e+07, 3.32371e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "529075, 627992, 971564, 2.25676e+06, 7.65754e+06", \
            "528979, 627452, 970934, 2.25656e+06, 7.65751e+06", \
            "527697, 627744, 972076, 2.25683e+06, 7.65753e+06", \
            "528998, 626741, 971939, 2.25692e+06, 7.65757e+06", \
            "537168, 631748, 972208, 2.25674e+06, 7.65756e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6.11247e+06, 6.60237e+06, 8.09181e+06, 1.2748e+07, 3.10139e+07", \
            "6.66207e+06, 7.15664e+06, 8.69245e+06, 1.3528e+07, 3.18042e+07", \
            "8.1613e+06, 8.64902e+06, 1.01696e+07, 1.50535e+07, 3.35229e+07", \
            "1.36702e+07, 1.41395e+07, 1.56108e+07, 2.03992e+07, 3.88854e+07", \
            "2.98015e+07, 3.02482e+07, 3.16475e+07, 3.62426e+07, 5.43462e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "556779, 636367, 925648, 2.00655e+06, 6.63231e+06", \
            "558219, 635925, 927228, 2.00636e+06, 6.6324e+06", \
            "554058, 633947, 925841, 2.00605e+06, 6.63242e+06", \
            "557343, 634263, 925875, 2.00606e+06, 6.63235e+06", \
            "558252, 637459, 926001, 2.00546e+06, 6.63235e+06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000860308, 0.000927361, 0.00111444, 0.00170917, 0.00419404", \
            "0.000903875, 0.000971222, 0.00116732, 0.00178355, 0.00426213", \
            "0.00107568, 0.00114051, 0.00133578, 0.00196661, 0.00446338", \
            "0.00178282, 0.00184595, 0.00204138, 0.00268383, 0.00520346", \
            "0.00386935, 0.00394214, 0.00416236, 0.00484795, 0.0074104" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00228573, 0.00241868, 0.00281278, 0.00397416, 0.00839289", \
            "0.00232966, 0.00246453, 0.00287679, 0.00410794, 0.00853053", \
            "0.00248957, 0.00262159, 0.00302791, 0.00427807, 0.00877579", \
            "0.00315117, 0.00327636, 0.00366361, 0.00487665, 0.00938101", \
            "0.00519546, 0.00531166, 0.00567108, 0.00680911, 0.0111651" \
          );
        }
      }
    }
  }
  cell (swalt_tist_k1o5) {
    area : 16.8912;
    cell_footprint : "swalt_tist_k1o5";
    cell_leakage_power : 9.30427e-06;
    leakage_power () {
      when : "!A";
      value : 9.77877e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 8.82978e-06;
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
      capacitance : 0.0148583;
      rise_capacitance : 0.014858;
      fall_capacitance : 0.0148585;
      max_transition : 3e+07;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "983221, 1.05611e+06, 1.30951e+06, 2.26548e+06, 6.35044e+06", \
            "1.44854e+06, 1.52847e+06, 1.79641e+06, 2.7682e+06, 6.85251e+06", \
            "2.60071e+06, 2.68106e+06, 2.95064e+06, 3.92842e+06, 8.01958e+06", \
            "5.83498e+06, 5.93554e+06, 6.25356e+06, 7.329e+06, 1.15556e+07", \
            "1.33265e+07, 1.34804e+07, 1.39399e+07, 1.53423e+07, 2.02701e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "539721, 639985, 978930, 2.20738e+06, 7.32445e+06", \
            "539364, 639511, 979126, 2.20709e+06, 7.32458e+06", \
            "541350, 641256, 979481, 2.20724e+06, 7.32457e+06", \
            "620147, 717180, 1.04382e+06, 2.24721e+06, 7.32496e+06", \
            "759028, 848294, 1.17449e+06, 2.40309e+06, 7.5095e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "986342, 1.04065e+06, 1.24153e+06, 2.0307e+06, 5.43016e+06", \
            "1.46704e+06, 1.53026e+06, 1.74684e+06, 2.54742e+06, 5.9425e+06", \
            "2.72235e+06, 2.78809e+06, 3.00947e+06, 3.8177e+06, 7.21632e+06", \
            "6.4557e+06, 6.54226e+06, 6.81346e+06, 7.71722e+06, 1.12401e+07", \
            "1.54262e+07, 1.55676e+07, 1.59833e+07, 1.72191e+07, 2.14284e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "460635, 544408, 826738, 1.8515e+06, 6.124e+06", \
            "460312, 543973, 826674, 1.85157e+06, 6.12392e+06", \
            "461075, 544502, 826582, 1.85128e+06, 6.12404e+06", \
            "531289, 610967, 881043, 1.88472e+06, 6.12426e+06", \
            "648700, 724538, 992074, 2.01162e+06, 6.27606e+06" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000468715, 0.000487924, 0.000585985, 0.00104259, 0.00308356", \
            "0.000556233, 0.000587635, 0.000705258, 0.00117509, 0.00321326", \
            "0.000910795, 0.000947106, 0.00107291, 0.00155253, 0.00359541", \
            "0.00191285, 0.00196183, 0.00211785, 0.00264767, 0.00476548", \
            "0.00431686, 0.00438447, 0.0045922, 0.00523993, 0.00758366" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00109572, 0.00104936, 0.000940089, 0.000675791, -0.000261306", \
            "0.00118791, 0.00115647, 0.00106954, 0.000815983, -0.000127668", \
            "0.00157394, 0.00154982, 0.00147545, 0.00123516, 0.000294505", \
            "0.00269278, 0.00268432, 0.0026467, 0.00247018, 0.0016168", \
            "0.00536122, 0.00537531, 0.0054005, 0.0053682, 0.0047907" \
          );
        }
      }
    }
  }
  cell (swalt_st6) {
    area : 11.2608;
    cell_footprint : "swalt_st6";
    cell_leakage_power : 4.25371e-06;
    leakage_power () {
      when : "!A";
      value : 4.24976e-06;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 4.25767e-06;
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
      capacitance : 0.00681907;
      rise_capacitance : 0.0068186;
      fall_capacitance : 0.00681955;
      max_transition : 3e+07;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      max_transition : 3e+07;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.68393e+06, 1.89368e+06, 2.59357e+06, 5.12102e+06, 1.56744e+07", \
            "2.07005e+06, 2.28946e+06, 3.00874e+06, 5.55811e+06, 1.61238e+07", \
            "3.23774e+06, 3.45984e+06, 4.18833e+06, 6.75885e+06, 1.7345e+07", \
            "7.37526e+06, 7.7069e+06, 8.55731e+06, 1.11757e+07, 2.17962e+07", \
            "1.58974e+07, 1.6743e+07, 1.89408e+07, 2.35625e+07, 3.45751e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.08831e+06, 1.30706e+06, 2.03718e+06, 4.6804e+06, 1.57154e+07", \
            "1.08909e+06, 1.30879e+06, 2.03917e+06, 4.68159e+06, 1.57157e+07", \
            "1.09104e+06, 1.31066e+06, 2.04093e+06, 4.68237e+06, 1.57161e+07", \
            "1.73276e+06, 1.8245e+06, 2.25034e+06, 4.68433e+06, 1.57165e+07", \
            "4.06276e+06, 4.30935e+06, 4.92305e+06, 6.1603e+06, 1.57167e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.40416e+06, 1.58437e+06, 2.18301e+06, 4.3362e+06, 1.33128e+07", \
            "1.81347e+06, 1.9999e+06, 2.61143e+06, 4.77956e+06, 1.37646e+07", \
            "3.01887e+06, 3.20827e+06, 3.828e+06, 6.01222e+06, 1.50118e+07", \
            "7.09022e+06, 7.41474e+06, 8.23835e+06, 1.0488e+07, 1.95238e+07", \
            "1.53108e+07, 1.61368e+07, 1.82805e+07, 2.27654e+07, 3.24241e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "936293, 1.1222e+06, 1.74734e+06, 4.00723e+06, 1.34452e+07", \
            "937551, 1.12445e+06, 1.74833e+06, 4.00815e+06, 1.34455e+07", \
            "938133, 1.12472e+06, 1.74907e+06, 4.00891e+06, 1.34458e+07", \
            "1.69164e+06, 1.77499e+06, 2.06873e+06, 4.01013e+06, 1.34461e+07", \
            "3.93965e+06, 4.17132e+06, 4.74171e+06, 5.84614e+06, 1.34466e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000519318, 0.000568369, 0.00073297, 0.00133031, 0.0038299", \
            "0.000499909, 0.000552011, 0.000722549, 0.00132647, 0.00382986", \
            "0.000526547, 0.0005799, 0.000754024, 0.00136501, 0.00387485", \
            "0.000690147, 0.000753167, 0.000947331, 0.00157922, 0.00410279", \
            "0.00102588, 0.00110973, 0.00136634, 0.00213994, 0.00477319" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000246294, 0.000236117, 0.000202138, 8.18219e-05, -0.000414614", \
            "0.000231868, 0.000223925, 0.000194536, 7.93994e-05, -0.000414048", \
            "0.000272705, 0.00026641, 0.000240932, 0.000132405, -0.000355508", \
            "0.000458542, 0.000464245, 0.000465564, 0.000387647, -8.26899e-05", \
            "0.000822966, 0.000851412, 0.000921696, 0.00101162, 0.000696761" \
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
