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
 * Input capacitance: charge from the input source / VDD over a full input rise and fall at input slew
 *   3e+06 ns and the pin's smallest load: along the pin's first arc; for a cell that does
 *   not switch, with the other inputs at 0 and the output starting in the level the function gives there.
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
            "280863, 360976, 623704, 1.56058e+06, 5.45658e+06", \
            "685408, 795597, 1.05897e+06, 1.99586e+06, 5.8927e+06", \
            "1.25106e+06, 1.52605e+06, 2.08558e+06, 3.09752e+06, 6.98709e+06", \
            "2.20006e+06, 2.78389e+06, 4.12065e+06, 6.5707e+06, 1.08514e+07", \
            "3.57246e+06, 4.56922e+06, 7.01234e+06, 1.21962e+07, 2.13781e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "175345, 275576, 612411, 1.82277e+06, 6.8633e+06", \
            "337908, 373175, 622992, 1.82327e+06, 6.86316e+06", \
            "900315, 991237, 1.11821e+06, 1.87844e+06, 6.86319e+06", \
            "2.21171e+06, 2.53597e+06, 3.12803e+06, 3.78011e+06, 6.97734e+06", \
            "4.75166e+06, 5.46562e+06, 7.0046e+06, 9.44455e+06, 1.173e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "249980, 314160, 526359, 1.284e+06, 4.43546e+06", \
            "636282, 743915, 968686, 1.72591e+06, 4.87773e+06", \
            "1.12501e+06, 1.39361e+06, 1.94021e+06, 2.84161e+06, 5.98699e+06", \
            "1.82726e+06, 2.3986e+06, 3.70566e+06, 6.09819e+06, 9.89724e+06", \
            "2.51606e+06, 3.49428e+06, 5.88802e+06, 1.09582e+07, 1.9922e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "145877, 228406, 507230, 1.51186e+06, 5.69138e+06", \
            "338665, 360533, 535755, 1.5118e+06, 5.69145e+06", \
            "904165, 993618, 1.11604e+06, 1.6288e+06, 5.69131e+06", \
            "2.22564e+06, 2.54818e+06, 3.13432e+06, 3.77146e+06, 5.98386e+06", \
            "4.78919e+06, 5.50522e+06, 7.0412e+06, 9.46021e+06, 1.16651e+07" \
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
            "0.000117395, 0.00014812, 0.000248674, 0.000608417, 0.00210334", \
            "0.000117334, 0.000147008, 0.00024656, 0.000606437, 0.00210173", \
            "0.000130856, 0.000158066, 0.000252264, 0.000606944, 0.00209943", \
            "0.000194858, 0.000217756, 0.000301861, 0.000634913, 0.00210482", \
            "0.000396161, 0.000413905, 0.000483267, 0.000780076, 0.00218014" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.2564e-05, -5.17462e-05, -0.000150679, -0.000510352, -0.00201158", \
            "-2.22009e-05, -5.24629e-05, -0.000152324, -0.00051201, -0.00201299", \
            "-8.17108e-06, -4.09129e-05, -0.000145718, -0.00051091, -0.00201494", \
            "5.70878e-05, 2.0293e-05, -9.49576e-05, -0.000480601, -0.00200827", \
            "0.000260026, 0.000218749, 9.02114e-05, -0.000330581, -0.00192783" \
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
            "941380, 996458, 1.15084e+06, 1.63729e+06, 3.59544e+06", \
            "1.37968e+06, 1.43391e+06, 1.58686e+06, 2.07268e+06, 4.03313e+06", \
            "2.44919e+06, 2.50875e+06, 2.66548e+06, 3.1487e+06, 5.10806e+06", \
            "4.59046e+06, 4.72163e+06, 5.02838e+06, 5.67093e+06, 7.65445e+06", \
            "7.20037e+06, 7.42383e+06, 7.97737e+06, 9.09339e+06, 1.15242e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "243668, 286948, 438122, 1.02882e+06, 3.55089e+06", \
            "244677, 287899, 438911, 1.02887e+06, 3.55089e+06", \
            "307059, 336988, 463399, 1.03087e+06, 3.55061e+06", \
            "828308, 865290, 955967, 1.33091e+06, 3.61072e+06", \
            "1.67839e+06, 1.77176e+06, 1.97156e+06, 2.33923e+06, 4.25864e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.03609e+06, 1.08971e+06, 1.23059e+06, 1.63823e+06, 3.22837e+06", \
            "1.46717e+06, 1.51989e+06, 1.65972e+06, 2.06695e+06, 3.65857e+06", \
            "2.54966e+06, 2.60522e+06, 2.7479e+06, 3.15432e+06, 4.74525e+06", \
            "4.89636e+06, 5.02541e+06, 5.31999e+06, 5.90606e+06, 7.54765e+06", \
            "8.10324e+06, 8.32124e+06, 8.8598e+06, 9.92498e+06, 1.20651e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "259672, 293569, 412845, 884348, 2.97077e+06", \
            "259467, 295615, 414031, 884931, 2.9711e+06", \
            "307823, 331530, 432405, 888624, 2.97114e+06", \
            "844742, 876961, 947306, 1.22681e+06, 3.04946e+06", \
            "1.71378e+06, 1.80414e+06, 1.98808e+06, 2.28186e+06, 3.77021e+06" \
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
            "0.000217747, 0.000249296, 0.000352235, 0.000715194, 0.00221102", \
            "0.000214045, 0.000245066, 0.000346654, 0.000709069, 0.00220677", \
            "0.000223359, 0.00025289, 0.000351766, 0.000711502, 0.00220903", \
            "0.000307905, 0.000333764, 0.000425271, 0.000774095, 0.00226031", \
            "0.000579942, 0.000601094, 0.000680899, 0.00100832, 0.00246886" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000340789, 0.000312107, 0.000215216, -0.000141479, -0.0016427", \
            "0.000337157, 0.000308073, 0.000210046, -0.000147156, -0.00164687", \
            "0.000347406, 0.000316931, 0.000216219, -0.000143751, -0.0016438", \
            "0.000433662, 0.000399592, 0.000290956, -8.08939e-05, -0.00159187", \
            "0.000707642, 0.000668958, 0.000548909, 0.000155547, -0.00138289" \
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
            "320283, 400068, 661269, 1.59357e+06, 5.47048e+06", \
            "740216, 834203, 1.09403e+06, 2.02712e+06, 5.90507e+06", \
            "1.36915e+06, 1.61203e+06, 2.13056e+06, 3.12305e+06, 6.99466e+06", \
            "2.3815e+06, 2.91689e+06, 4.18694e+06, 6.58574e+06, 1.08413e+07", \
            "3.67699e+06, 4.60912e+06, 6.96919e+06, 1.21002e+07, 2.12926e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "220351, 320239, 655901, 1.86348e+06, 6.88992e+06", \
            "349376, 396787, 662214, 1.86352e+06, 6.88998e+06", \
            "961576, 1.03224e+06, 1.13766e+06, 1.91552e+06, 6.88999e+06", \
            "2.43194e+06, 2.70952e+06, 3.24039e+06, 3.84402e+06, 7.01202e+06", \
            "5.25718e+06, 5.90046e+06, 7.34365e+06, 9.69729e+06, 1.19015e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "454054, 593207, 1.04968e+06, 2.68044e+06, 9.46285e+06", \
            "805600, 941515, 1.39377e+06, 3.02426e+06, 9.80785e+06", \
            "1.3993e+06, 1.66944e+06, 2.2941e+06, 3.90997e+06, 1.06782e+07", \
            "2.35757e+06, 2.90744e+06, 4.24658e+06, 6.99181e+06, 1.3794e+07", \
            "3.55885e+06, 4.49476e+06, 6.88544e+06, 1.22375e+07, 2.29057e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "388977, 561360, 1.1445e+06, 3.24643e+06, 1.20006e+07", \
            "474359, 603766, 1.14476e+06, 3.24651e+06, 1.20006e+07", \
            "1.05989e+06, 1.1766e+06, 1.47927e+06, 3.25303e+06, 1.20005e+07", \
            "2.5218e+06, 2.84083e+06, 3.51422e+06, 4.69862e+06, 1.20057e+07", \
            "5.35021e+06, 6.03329e+06, 7.60421e+06, 1.04546e+07, 1.54483e+07" \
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
            "0.000130497, 0.000161113, 0.000260799, 0.000620336, 0.00211154", \
            "0.000128894, 0.000158889, 0.000258208, 0.000618138, 0.00210979", \
            "0.000140466, 0.000168164, 0.000262375, 0.000617566, 0.00210676", \
            "0.000200983, 0.000224577, 0.000309181, 0.000642346, 0.00210923", \
            "0.000396101, 0.00041473, 0.00048491, 0.000781849, 0.00217752" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-6.51196e-06, -3.60801e-05, -0.0001354, -0.0004961, -0.00200175", \
            "-7.37076e-06, -3.76253e-05, -0.000137605, -0.000498149, -0.00200344", \
            "4.81117e-06, -2.77165e-05, -0.000132277, -0.000498075, -0.00200618", \
            "6.66311e-05, 3.02429e-05, -8.44968e-05, -0.000470612, -0.00200239", \
            "0.000263481, 0.000222692, 9.48112e-05, -0.000326546, -0.00192881" \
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
            "352744, 434707, 700862, 1.64044e+06, 5.52476e+06", \
            "787222, 870551, 1.1351e+06, 2.07457e+06, 5.95904e+06", \
            "1.51657e+06, 1.7276e+06, 2.19745e+06, 3.17195e+06, 7.04936e+06", \
            "2.72066e+06, 3.20569e+06, 4.38664e+06, 6.68085e+06, 1.08979e+07", \
            "4.23886e+06, 5.10845e+06, 7.3548e+06, 1.23337e+07, 2.13836e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "255593, 358362, 699400, 1.91647e+06, 6.95396e+06", \
            "345782, 410706, 701992, 1.91636e+06, 6.95394e+06", \
            "943914, 1.01375e+06, 1.12888e+06, 1.96004e+06, 6.95397e+06", \
            "2.45912e+06, 2.72547e+06, 3.23831e+06, 3.8341e+06, 7.06867e+06", \
            "5.30518e+06, 5.94573e+06, 7.37827e+06, 9.70785e+06, 1.19038e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "530606, 667229, 1.12099e+06, 2.74977e+06, 9.53122e+06", \
            "928041, 1.06476e+06, 1.519e+06, 3.14924e+06, 9.93182e+06", \
            "1.62243e+06, 1.86846e+06, 2.44827e+06, 4.07298e+06, 1.08513e+07", \
            "2.67341e+06, 3.22062e+06, 4.54753e+06, 7.24591e+06, 1.40789e+07", \
            "4.08864e+06, 5.03633e+06, 7.45654e+06, 1.28383e+07, 2.34311e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "388854, 561311, 1.14459e+06, 3.24653e+06, 1.20006e+07", \
            "407092, 566079, 1.14465e+06, 3.24646e+06, 1.20006e+07", \
            "882340, 1.00169e+06, 1.35742e+06, 3.24654e+06, 1.20006e+07", \
            "2.4281e+06, 2.69978e+06, 3.30218e+06, 4.47598e+06, 1.20005e+07", \
            "5.30346e+06, 5.90992e+06, 7.35166e+06, 1.00274e+07, 1.50391e+07" \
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
            "0.000169612, 0.000199348, 0.000298548, 0.000657537, 0.00214911", \
            "0.0001682, 0.000197668, 0.000296564, 0.000655566, 0.00214726", \
            "0.000177889, 0.00020574, 0.000300823, 0.00065554, 0.00214448", \
            "0.000233854, 0.000258442, 0.000345345, 0.00068031, 0.00214761", \
            "0.000418627, 0.000439298, 0.000514268, 0.000817092, 0.0022164" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-6.75809e-06, -3.68412e-05, -0.000136794, -0.000497909, -0.00200373", \
            "-9.21551e-06, -3.92871e-05, -0.000139155, -0.000499949, -0.00200551", \
            "-4.97115e-06, -3.63843e-05, -0.000138737, -0.00050211, -0.00200897", \
            "4.53739e-05, 9.65029e-06, -0.000103152, -0.000484669, -0.00201019", \
            "0.000229538, 0.000189043, 6.20355e-05, -0.000356486, -0.00195093" \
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
            "598437, 763395, 1.30466e+06, 3.23794e+06, 1.12791e+07", \
            "971940, 1.13596e+06, 1.67843e+06, 3.61622e+06, 1.16609e+07", \
            "1.68672e+06, 1.95247e+06, 2.58321e+06, 4.50793e+06, 1.25483e+07", \
            "2.9375e+06, 3.4988e+06, 4.86435e+06, 7.69521e+06, 1.56894e+07", \
            "4.94545e+06, 5.90678e+06, 8.36308e+06, 1.38547e+07, 2.495e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "447836, 651490, 1.33762e+06, 3.80212e+06, 1.40748e+07", \
            "462212, 652978, 1.33725e+06, 3.80228e+06, 1.40749e+07", \
            "935325, 1.06493e+06, 1.50893e+06, 3.80212e+06, 1.40748e+07", \
            "2.44291e+06, 2.73443e+06, 3.38553e+06, 4.80507e+06, 1.40749e+07", \
            "5.28934e+06, 5.91601e+06, 7.40541e+06, 1.02253e+07, 1.64289e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "300237, 366045, 580398, 1.3387e+06, 4.47738e+06", \
            "725941, 807841, 1.02109e+06, 1.77919e+06, 4.918e+06", \
            "1.34871e+06, 1.56253e+06, 2.03277e+06, 2.89017e+06, 6.02296e+06", \
            "2.23687e+06, 2.72561e+06, 3.90495e+06, 6.17532e+06, 9.91761e+06", \
            "2.97118e+06, 3.84086e+06, 6.07404e+06, 1.09938e+07, 1.98828e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "203650, 287954, 569446, 1.57731e+06, 5.75373e+06", \
            "337328, 375312, 585431, 1.57726e+06, 5.75362e+06", \
            "953581, 1.02147e+06, 1.12518e+06, 1.68258e+06, 5.75363e+06", \
            "2.47685e+06, 2.74554e+06, 3.25803e+06, 3.8379e+06, 6.05282e+06", \
            "5.37204e+06, 6.01532e+06, 7.44794e+06, 9.76052e+06, 1.18663e+07" \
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
            "0.000145498, 0.000175591, 0.000275513, 0.000632136, 0.00211489", \
            "0.00014179, 0.000171768, 0.000271943, 0.000629406, 0.00211284", \
            "0.000146677, 0.000174836, 0.00027191, 0.00062646, 0.00210888", \
            "0.000199265, 0.000222993, 0.000308686, 0.000643658, 0.00210692", \
            "0.000384725, 0.000403162, 0.000473552, 0.000770034, 0.00216377" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "7.3058e-06, -2.23812e-05, -0.000121939, -0.000481867, -0.00198294", \
            "6.03482e-06, -2.3977e-05, -0.000123811, -0.000483682, -0.00198463", \
            "1.64445e-05, -1.54383e-05, -0.000119115, -0.000483504, -0.00198728", \
            "7.45164e-05, 3.91888e-05, -7.37438e-05, -0.000457171, -0.00198359", \
            "0.000263305, 0.00022418, 9.95523e-05, -0.000316772, -0.00191184" \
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
            "508059, 672854, 1.21425e+06, 3.14779e+06, 1.1189e+07", \
            "860304, 1.01997e+06, 1.55674e+06, 3.4905e+06, 1.15336e+07", \
            "1.53112e+06, 1.81444e+06, 2.4723e+06, 4.37521e+06, 1.24026e+07", \
            "2.74452e+06, 3.31422e+06, 4.7036e+06, 7.57273e+06, 1.5518e+07", \
            "4.66097e+06, 5.62466e+06, 8.08778e+06, 1.36204e+07, 2.47744e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "447771, 651721, 1.33734e+06, 3.80228e+06, 1.40749e+07", \
            "511736, 676767, 1.33672e+06, 3.80217e+06, 1.40749e+07", \
            "1.07365e+06, 1.20034e+06, 1.58992e+06, 3.80196e+06, 1.40749e+07", \
            "2.52333e+06, 2.85353e+06, 3.56063e+06, 4.94908e+06, 1.40749e+07", \
            "5.33136e+06, 6.02558e+06, 7.63115e+06, 1.05923e+07, 1.66635e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "276238, 340262, 550780, 1.304e+06, 4.43809e+06", \
            "682483, 775690, 991585, 1.74455e+06, 4.87883e+06", \
            "1.2236e+06, 1.46376e+06, 1.9745e+06, 2.85572e+06, 5.98385e+06", \
            "1.96295e+06, 2.49197e+06, 3.74335e+06, 6.09678e+06, 9.87837e+06", \
            "2.51986e+06, 3.44212e+06, 5.76882e+06, 1.081e+07, 1.98101e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "180308, 263176, 540958, 1.54255e+06, 5.71224e+06", \
            "352479, 377094, 565058, 1.54283e+06, 5.71226e+06", \
            "969546, 1.03972e+06, 1.14141e+06, 1.66036e+06, 5.71221e+06", \
            "2.45208e+06, 2.73134e+06, 3.26048e+06, 3.85007e+06, 6.0217e+06", \
            "5.31589e+06, 5.96629e+06, 7.4143e+06, 9.75303e+06, 1.18739e+07" \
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
            "0.000141703, 0.000171768, 0.00027173, 0.000628375, 0.00211115", \
            "0.000140715, 0.000170094, 0.000269335, 0.000626136, 0.00210931", \
            "0.000152231, 0.000179314, 0.000274043, 0.000625715, 0.00210623", \
            "0.000212103, 0.000235305, 0.000319481, 0.000650741, 0.00210848", \
            "0.000405171, 0.000423341, 0.000492972, 0.000787244, 0.00217508" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-2.0118e-05, -4.95114e-05, -0.000148786, -0.000508583, -0.00200985", \
            "-2.07967e-05, -5.08433e-05, -0.000150627, -0.000510373, -0.00201147", \
            "-8.67788e-06, -4.10417e-05, -0.000145391, -0.000510152, -0.00201414", \
            "5.27212e-05, 1.64646e-05, -9.81278e-05, -0.000483238, -0.00201049", \
            "0.000247944, 0.00020731, 7.96328e-05, -0.00034068, -0.00193859" \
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
      capacitance : 0.00305182;
      rise_capacitance : 0.00305185;
      fall_capacitance : 0.00305178;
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
            "2.38178e+06, 2.5414e+06, 2.98212e+06, 4.37093e+06, 1.01521e+07", \
            "2.9132e+06, 3.0731e+06, 3.53267e+06, 4.96755e+06, 1.07353e+07", \
            "4.36893e+06, 4.5233e+06, 4.98035e+06, 6.4466e+06, 1.22536e+07", \
            "9.68622e+06, 9.83644e+06, 1.02934e+07, 1.17843e+07, 1.76409e+07", \
            "2.50169e+07, 2.51895e+07, 2.57024e+07, 2.72878e+07, 3.32371e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "529095, 627998, 971576, 2.25676e+06, 7.65756e+06", \
            "530074, 626516, 971544, 2.25665e+06, 7.65749e+06", \
            "528525, 627421, 972081, 2.25691e+06, 7.6575e+06", \
            "528977, 627468, 971980, 2.25688e+06, 7.65758e+06", \
            "537172, 631748, 972200, 2.25675e+06, 7.65757e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6.11258e+06, 6.60222e+06, 8.09182e+06, 1.27478e+07, 3.10127e+07", \
            "6.66153e+06, 7.15689e+06, 8.69286e+06, 1.35278e+07, 3.18032e+07", \
            "8.16142e+06, 8.64888e+06, 1.01695e+07, 1.50533e+07, 3.3522e+07", \
            "1.36702e+07, 1.41394e+07, 1.56109e+07, 2.03991e+07, 3.88844e+07", \
            "2.98016e+07, 3.02481e+07, 3.16476e+07, 3.62425e+07, 5.43451e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "556835, 636393, 925639, 2.00654e+06, 6.6321e+06", \
            "555307, 634330, 925752, 2.00601e+06, 6.63218e+06", \
            "554713, 634860, 926383, 2.00604e+06, 6.63221e+06", \
            "557318, 634271, 925873, 2.00606e+06, 6.63219e+06", \
            "558251, 637467, 925999, 2.00547e+06, 6.63214e+06" \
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
            "0.000859545, 0.00092659, 0.0011138, 0.00170845, 0.0041936", \
            "0.00090321, 0.000970452, 0.00116665, 0.00178278, 0.0042617", \
            "0.0010749, 0.00113975, 0.00133516, 0.00196588, 0.00446293", \
            "0.00178222, 0.00184531, 0.0020409, 0.00268327, 0.00520318", \
            "0.0038687, 0.00394151, 0.0041619, 0.0048474, 0.00741014" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00228622, 0.00241903, 0.00281322, 0.00397451, 0.00839275", \
            "0.00232995, 0.00246497, 0.00287724, 0.00410823, 0.0085304", \
            "0.00249006, 0.00262195, 0.00302833, 0.00427843, 0.00877575", \
            "0.00315177, 0.0032769, 0.0036642, 0.00487718, 0.00938102", \
            "0.00519596, 0.00531212, 0.0056716, 0.00680956, 0.011165" \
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
            "983220, 1.05611e+06, 1.30951e+06, 2.26548e+06, 6.35044e+06", \
            "1.44856e+06, 1.5284e+06, 1.79642e+06, 2.76818e+06, 6.8525e+06", \
            "2.60067e+06, 2.68103e+06, 2.95061e+06, 3.92839e+06, 8.01954e+06", \
            "5.83496e+06, 5.93552e+06, 6.25354e+06, 7.32898e+06, 1.15556e+07", \
            "1.33265e+07, 1.34803e+07, 1.39399e+07, 1.53423e+07, 2.02701e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "539721, 639982, 978929, 2.20738e+06, 7.32444e+06", \
            "539615, 639789, 979105, 2.20721e+06, 7.32455e+06", \
            "541351, 641258, 979480, 2.20724e+06, 7.32454e+06", \
            "620151, 717182, 1.04382e+06, 2.24722e+06, 7.32488e+06", \
            "759027, 848296, 1.17449e+06, 2.40309e+06, 7.50949e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "986341, 1.04065e+06, 1.24153e+06, 2.0307e+06, 5.43016e+06", \
            "1.46704e+06, 1.53026e+06, 1.74684e+06, 2.54742e+06, 5.9425e+06", \
            "2.7223e+06, 2.78804e+06, 3.00943e+06, 3.81765e+06, 7.21629e+06", \
            "6.45572e+06, 6.54228e+06, 6.81347e+06, 7.71723e+06, 1.12401e+07", \
            "1.54262e+07, 1.55677e+07, 1.59832e+07, 1.7219e+07, 2.14284e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "460637, 544409, 826738, 1.8515e+06, 6.12387e+06", \
            "460266, 543949, 826678, 1.85158e+06, 6.12372e+06", \
            "460998, 544560, 826575, 1.85123e+06, 6.12386e+06", \
            "531239, 610963, 881043, 1.8847e+06, 6.12412e+06", \
            "648701, 724544, 992078, 2.01162e+06, 6.276e+06" \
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
            "0.000542326, 0.000550956, 0.000659716, 0.00110561, 0.00312602", \
            "0.000630178, 0.000650851, 0.000779131, 0.00123827, 0.00325585", \
            "0.000984688, 0.00101038, 0.0011469, 0.00161587, 0.00363806", \
            "0.00198712, 0.00202546, 0.00219233, 0.00271138, 0.00480873", \
            "0.00439942, 0.00445633, 0.00467486, 0.00531199, 0.00763352" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00116312, 0.00111672, 0.00100753, 0.00074297, -0.000215208", \
            "0.00125549, 0.00122404, 0.00113718, 0.000883344, -8.14672e-05", \
            "0.00164172, 0.00161756, 0.00154327, 0.00130275, 0.000340917", \
            "0.00276098, 0.00275255, 0.00271494, 0.00253813, 0.00166387", \
            "0.00543746, 0.00545158, 0.00547685, 0.00544439, 0.0048444" \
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
            "1.684e+06, 1.89374e+06, 2.59365e+06, 5.12115e+06, 1.56748e+07", \
            "2.07008e+06, 2.28949e+06, 3.00879e+06, 5.55822e+06, 1.61241e+07", \
            "3.23775e+06, 3.45986e+06, 4.18835e+06, 6.75893e+06, 1.73453e+07", \
            "7.37536e+06, 7.70691e+06, 8.55744e+06, 1.11758e+07, 2.17966e+07", \
            "1.58985e+07, 1.67436e+07, 1.89418e+07, 2.35631e+07, 3.4576e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.08844e+06, 1.30712e+06, 2.03715e+06, 4.68048e+06, 1.57156e+07", \
            "1.08913e+06, 1.30881e+06, 2.03921e+06, 4.68166e+06, 1.5716e+07", \
            "1.09098e+06, 1.31082e+06, 2.041e+06, 4.68242e+06, 1.57163e+07", \
            "1.7327e+06, 1.8245e+06, 2.2503e+06, 4.68441e+06, 1.57168e+07", \
            "4.06228e+06, 4.30912e+06, 4.92245e+06, 6.15988e+06, 1.5717e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.40413e+06, 1.58435e+06, 2.18297e+06, 4.33614e+06, 1.33126e+07", \
            "1.81344e+06, 1.99988e+06, 2.61139e+06, 4.77949e+06, 1.37644e+07", \
            "3.01893e+06, 3.20835e+06, 3.82802e+06, 6.01219e+06, 1.50116e+07", \
            "7.09005e+06, 7.41463e+06, 8.23817e+06, 1.04879e+07, 1.95234e+07", \
            "1.5308e+07, 1.61349e+07, 1.82788e+07, 2.27646e+07, 3.24232e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "936275, 1.12218e+06, 1.74732e+06, 4.00719e+06, 1.34449e+07", \
            "937535, 1.12444e+06, 1.74832e+06, 4.00811e+06, 1.34452e+07", \
            "937150, 1.12475e+06, 1.7491e+06, 4.00863e+06, 1.34455e+07", \
            "1.69176e+06, 1.77507e+06, 2.06884e+06, 4.01009e+06, 1.34458e+07", \
            "3.9413e+06, 4.17252e+06, 4.74291e+06, 5.84685e+06, 1.34463e+07" \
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
            "0.000516804, 0.000565762, 0.000730174, 0.00132767, 0.00382768", \
            "0.000497359, 0.000549345, 0.00071969, 0.0013238, 0.0038276", \
            "0.00052399, 0.000577237, 0.000751173, 0.00136233, 0.00387254", \
            "0.000687462, 0.000750339, 0.000944386, 0.00157637, 0.00410032", \
            "0.00102279, 0.00110646, 0.00136298, 0.0021367, 0.00477047" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000241008, 0.000230863, 0.000196789, 7.66231e-05, -0.000415006", \
            "0.000226621, 0.000218701, 0.000189191, 7.42562e-05, -0.00041444", \
            "0.00026751, 0.000261192, 0.000235547, 0.000127217, -0.000355853", \
            "0.00045307, 0.000458754, 0.000460009, 0.000382299, -8.33829e-05", \
            "0.000816743, 0.000845281, 0.00091544, 0.00100556, 0.000695621" \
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
