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
      capacitance : 0.00295664;
      rise_capacitance : 0.00295633;
      fall_capacitance : 0.00295695;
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
            "280884, 360934, 623645, 1.56044e+06, 5.45617e+06", \
            "685292, 795537, 1.05888e+06, 1.99565e+06, 5.8922e+06", \
            "1.25066e+06, 1.52561e+06, 2.08525e+06, 3.09717e+06, 6.98639e+06", \
            "2.19869e+06, 2.78244e+06, 4.11919e+06, 6.5695e+06, 1.08501e+07", \
            "3.56907e+06, 4.56551e+06, 7.00814e+06, 1.21919e+07, 2.13748e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "175388, 275573, 612407, 1.82257e+06, 6.86335e+06", \
            "338100, 373327, 623323, 1.82284e+06, 6.86334e+06", \
            "900742, 991826, 1.11856e+06, 1.87859e+06, 6.86323e+06", \
            "2.2135e+06, 2.53785e+06, 3.12992e+06, 3.78189e+06, 6.97775e+06", \
            "4.75735e+06, 5.47107e+06, 7.01008e+06, 9.45032e+06, 1.17351e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "249287, 314128, 526321, 1.28391e+06, 4.43515e+06", \
            "636176, 743828, 968619, 1.72576e+06, 4.87741e+06", \
            "1.12467e+06, 1.39327e+06, 1.93993e+06, 2.84136e+06, 5.98648e+06", \
            "1.82598e+06, 2.39723e+06, 3.7043e+06, 6.09707e+06, 9.89628e+06", \
            "2.51277e+06, 3.49073e+06, 5.88404e+06, 1.0954e+07, 1.99189e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "145570, 228477, 507210, 1.51191e+06, 5.69148e+06", \
            "338810, 360644, 535889, 1.51166e+06, 5.69132e+06", \
            "904781, 994119, 1.11641e+06, 1.62902e+06, 5.69126e+06", \
            "2.22748e+06, 2.54995e+06, 3.13618e+06, 3.77321e+06, 5.98436e+06", \
            "4.79465e+06, 5.51064e+06, 7.04655e+06, 9.46579e+06, 1.16702e+07" \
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
            "0.000127022, 0.000157734, 0.000258335, 0.000617922, 0.00211259", \
            "0.000126996, 0.000156666, 0.00025629, 0.000615975, 0.00211101", \
            "0.000140626, 0.000167824, 0.000262044, 0.000616545, 0.00210876", \
            "0.000205051, 0.000227927, 0.000312026, 0.000644826, 0.00211438", \
            "0.000407622, 0.00042533, 0.000494657, 0.000791101, 0.00219058" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-1.29084e-05, -4.2085e-05, -0.000140996, -0.000500706, -0.00200211", \
            "-1.24943e-05, -4.27647e-05, -0.000142609, -0.000502336, -0.0020035", \
            "1.64152e-06, -3.11149e-05, -0.000135919, -0.000501173, -0.0020054", \
            "6.73238e-05, 3.0502e-05, -8.47708e-05, -0.000470547, -0.0019985", \
            "0.000271527, 0.000230212, 0.000101619, -0.000319412, -0.00191719" \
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
      capacitance : 0.00344171;
      rise_capacitance : 0.00344267;
      fall_capacitance : 0.00344076;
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
            "941314, 996398, 1.15077e+06, 1.6372e+06, 3.59537e+06", \
            "1.3795e+06, 1.43378e+06, 1.58673e+06, 2.07252e+06, 4.03299e+06", \
            "2.44892e+06, 2.50847e+06, 2.66521e+06, 3.14841e+06, 5.10773e+06", \
            "4.58911e+06, 4.72039e+06, 5.02729e+06, 5.67005e+06, 7.65366e+06", \
            "7.19667e+06, 7.42017e+06, 7.97404e+06, 9.09085e+06, 1.15228e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "243577, 287245, 438060, 1.02858e+06, 3.55092e+06", \
            "244643, 287972, 438751, 1.02792e+06, 3.55095e+06", \
            "307344, 337175, 463519, 1.031e+06, 3.55089e+06", \
            "829307, 866115, 956861, 1.33156e+06, 3.6112e+06", \
            "1.68066e+06, 1.77401e+06, 1.97392e+06, 2.34178e+06, 4.26087e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.03624e+06, 1.0895e+06, 1.23046e+06, 1.63811e+06, 3.22828e+06", \
            "1.46653e+06, 1.51965e+06, 1.65953e+06, 2.06676e+06, 3.65841e+06", \
            "2.54941e+06, 2.60497e+06, 2.74766e+06, 3.15408e+06, 4.745e+06", \
            "4.89604e+06, 5.02419e+06, 5.31907e+06, 5.90516e+06, 7.54692e+06", \
            "8.09924e+06, 8.31727e+06, 8.85622e+06, 9.92213e+06, 1.20635e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "258590, 294703, 412295, 884662, 2.97128e+06", \
            "260278, 293692, 413734, 884813, 2.97124e+06", \
            "308016, 331695, 432530, 888729, 2.97143e+06", \
            "845313, 879710, 948872, 1.22742e+06, 3.04998e+06", \
            "1.71603e+06, 1.80676e+06, 1.9905e+06, 2.28436e+06, 3.77246e+06" \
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
            "0.000248897, 0.000280266, 0.000383265, 0.000746125, 0.00224163", \
            "0.000245295, 0.000276141, 0.000377796, 0.000740171, 0.00223745", \
            "0.000254972, 0.000284328, 0.000383257, 0.00074293, 0.00224008", \
            "0.000340827, 0.000366504, 0.000458016, 0.000806779, 0.00229254", \
            "0.000616794, 0.000637717, 0.000717559, 0.0010449, 0.00250486" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.000365478, 0.000336721, 0.000239704, -0.000116872, -0.00161822", \
            "0.000361977, 0.000332829, 0.000234699, -0.000122401, -0.00162224", \
            "0.000372565, 0.000342016, 0.000241186, -0.000118664, -0.00161888", \
            "0.000460097, 0.000425955, 0.000317156, -5.46328e-05, -0.00156585", \
            "0.000737999, 0.000699276, 0.000579064, 0.00018573, -0.00135316" \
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
      capacitance : 0.00306924;
      rise_capacitance : 0.0030691;
      fall_capacitance : 0.00306937;
      max_transition : 3e+07;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00293829;
      rise_capacitance : 0.00293823;
      fall_capacitance : 0.00293835;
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
            "320167, 399991, 661104, 1.5932e+06, 5.46923e+06", \
            "739983, 834006, 1.09374e+06, 2.0266e+06, 5.90366e+06", \
            "1.36817e+06, 1.61112e+06, 2.12982e+06, 3.12225e+06, 6.99289e+06", \
            "2.37793e+06, 2.91324e+06, 4.18353e+06, 6.58309e+06, 1.08385e+07", \
            "3.66713e+06, 4.59883e+06, 6.95844e+06, 1.20898e+07, 2.12851e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "220277, 320223, 655501, 1.86344e+06, 6.88964e+06", \
            "349658, 396992, 662202, 1.86344e+06, 6.88965e+06", \
            "962897, 1.03342e+06, 1.13865e+06, 1.91572e+06, 6.88965e+06", \
            "2.43543e+06, 2.7132e+06, 3.24409e+06, 3.8478e+06, 7.01256e+06", \
            "5.26694e+06, 5.9103e+06, 7.35396e+06, 9.70872e+06, 1.19121e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "453924, 593135, 1.04955e+06, 2.68016e+06, 9.46197e+06", \
            "805472, 941401, 1.39356e+06, 3.02388e+06, 9.80684e+06", \
            "1.39894e+06, 1.66906e+06, 2.29368e+06, 3.90939e+06, 1.0677e+07", \
            "2.35677e+06, 2.90651e+06, 4.24547e+06, 6.9906e+06, 1.37919e+07", \
            "3.55766e+06, 4.49316e+06, 6.8831e+06, 1.22343e+07, 2.29021e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "389330, 561488, 1.14483e+06, 3.24682e+06, 1.20017e+07", \
            "474231, 603680, 1.1447e+06, 3.24677e+06, 1.20017e+07", \
            "1.06057e+06, 1.17721e+06, 1.47984e+06, 3.25342e+06, 1.20017e+07", \
            "2.5242e+06, 2.84321e+06, 3.51652e+06, 4.70062e+06, 1.20069e+07", \
            "5.35817e+06, 6.04101e+06, 7.6116e+06, 1.04615e+07, 1.54538e+07" \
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
            "0.000140505, 0.000170806, 0.000270623, 0.0006299, 0.00212086", \
            "0.000138945, 0.000168632, 0.000268048, 0.00062773, 0.00211914", \
            "0.000150694, 0.000178077, 0.000272368, 0.000627282, 0.00211622", \
            "0.000211854, 0.000235121, 0.000319773, 0.000652576, 0.00211908", \
            "0.000408869, 0.000427149, 0.000497345, 0.000793805, 0.0021888" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.29666e-05, -1.6513e-05, -0.000115999, -0.000476783, -0.0019831", \
            "1.21536e-05, -1.80082e-05, -0.000118157, -0.00047879, -0.00198477", \
            "2.4484e-05, -7.95543e-06, -0.0001127, -0.000478606, -0.00198741", \
            "8.69226e-05, 5.0607e-05, -6.437e-05, -0.000450676, -0.00198323", \
            "0.000285632, 0.00024489, 0.000116704, -0.000305021, -0.00190836" \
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
            "352661, 434610, 700705, 1.64012e+06, 5.52372e+06", \
            "787075, 870339, 1.13481e+06, 2.07408e+06, 5.95784e+06", \
            "1.51568e+06, 1.72679e+06, 2.19681e+06, 3.17115e+06, 7.0478e+06", \
            "2.71781e+06, 3.20283e+06, 4.38387e+06, 6.67858e+06, 1.08953e+07", \
            "4.23179e+06, 5.10111e+06, 7.34688e+06, 1.23256e+07, 2.13773e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "255749, 358322, 699253, 1.91643e+06, 6.95409e+06", \
            "346200, 410875, 702035, 1.91639e+06, 6.95411e+06", \
            "945276, 1.01496e+06, 1.12981e+06, 1.96057e+06, 6.95419e+06", \
            "2.46267e+06, 2.72938e+06, 3.24225e+06, 3.83784e+06, 7.06963e+06", \
            "5.31642e+06, 5.95705e+06, 7.38993e+06, 9.72012e+06, 1.19144e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "530003, 666580, 1.12029e+06, 2.74885e+06, 9.52941e+06", \
            "927006, 1.06374e+06, 1.5178e+06, 3.14777e+06, 9.92946e+06", \
            "1.6202e+06, 1.86643e+06, 2.44672e+06, 4.07098e+06, 1.08483e+07", \
            "2.67009e+06, 3.2172e+06, 4.54411e+06, 7.24279e+06, 1.40744e+07", \
            "4.08076e+06, 5.02812e+06, 7.44789e+06, 1.28296e+07, 2.34235e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "388823, 561360, 1.14468e+06, 3.24684e+06, 1.20017e+07", \
            "407751, 566499, 1.14504e+06, 3.24649e+06, 1.20016e+07", \
            "885101, 1.00401e+06, 1.35952e+06, 3.2467e+06, 1.20016e+07", \
            "2.43255e+06, 2.70414e+06, 3.30679e+06, 4.47987e+06, 1.20016e+07", \
            "5.31441e+06, 5.92058e+06, 7.36272e+06, 1.0039e+07, 1.50483e+07" \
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
            "0.000192446, 0.000222249, 0.000321358, 0.000680284, 0.00217127", \
            "0.000191085, 0.00022062, 0.000319429, 0.000678351, 0.00216943", \
            "0.000201008, 0.000228924, 0.000323935, 0.000678494, 0.0021668", \
            "0.000257863, 0.000282494, 0.000369225, 0.000703952, 0.00217046", \
            "0.00044524, 0.000465935, 0.000540684, 0.000843102, 0.00224119" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.2709e-05, -1.72754e-05, -0.000117393, -0.000478593, -0.00198509", \
            "1.03218e-05, -1.96408e-05, -0.000119691, -0.00048058, -0.00198682", \
            "1.48701e-05, -1.64665e-05, -0.000119032, -0.000482563, -0.00199014", \
            "6.62327e-05, 3.05699e-05, -8.25063e-05, -0.000464321, -0.00199076", \
            "0.000253006, 0.000212542, 8.52134e-05, -0.000333743, -0.00192948" \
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
      capacitance : 0.00312238;
      rise_capacitance : 0.00312322;
      fall_capacitance : 0.00312154;
      max_transition : 3e+07;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00310001;
      rise_capacitance : 0.00309998;
      fall_capacitance : 0.00310004;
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
            "597672, 762617, 1.30381e+06, 3.23682e+06, 1.12769e+07", \
            "970817, 1.13471e+06, 1.67703e+06, 3.61449e+06, 1.1658e+07", \
            "1.68461e+06, 1.95074e+06, 2.58163e+06, 4.50569e+06, 1.25447e+07", \
            "2.93441e+06, 3.49564e+06, 4.8611e+06, 7.69211e+06, 1.56842e+07", \
            "4.93762e+06, 5.89866e+06, 8.35451e+06, 1.3846e+07, 2.49421e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "447924, 651539, 1.33774e+06, 3.80252e+06, 1.40764e+07", \
            "462722, 653148, 1.337e+06, 3.80267e+06, 1.40765e+07", \
            "937794, 1.06707e+06, 1.51042e+06, 3.80256e+06, 1.40764e+07", \
            "2.44705e+06, 2.73848e+06, 3.3899e+06, 4.80865e+06, 1.40765e+07", \
            "5.30031e+06, 5.92714e+06, 7.41646e+06, 1.02369e+07, 1.64376e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "300018, 365969, 580280, 1.33843e+06, 4.47655e+06", \
            "725745, 807667, 1.02087e+06, 1.77881e+06, 4.91704e+06", \
            "1.34789e+06, 1.56175e+06, 2.03217e+06, 2.88959e+06, 6.02174e+06", \
            "2.23415e+06, 2.7229e+06, 3.90229e+06, 6.17316e+06, 9.91558e+06", \
            "2.96466e+06, 3.83394e+06, 6.06658e+06, 1.09861e+07, 1.98768e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "203384, 288005, 569519, 1.57726e+06, 5.75382e+06", \
            "337614, 375532, 585520, 1.57732e+06, 5.75383e+06", \
            "954703, 1.0226e+06, 1.12621e+06, 1.68293e+06, 5.75374e+06", \
            "2.48057e+06, 2.74934e+06, 3.26195e+06, 3.84149e+06, 6.05425e+06", \
            "5.38342e+06, 6.02671e+06, 7.45968e+06, 9.77256e+06, 1.18771e+07" \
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
            "0.000164523, 0.00019468, 0.000294425, 0.000650922, 0.00213269", \
            "0.000160921, 0.000190953, 0.000290927, 0.000648259, 0.00213071", \
            "0.000166122, 0.000194318, 0.00029115, 0.000645505, 0.0021269", \
            "0.000219694, 0.000243446, 0.00032886, 0.000663518, 0.00212556", \
            "0.00040775, 0.000426196, 0.000496252, 0.000792275, 0.00218447" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "3.02808e-05, 7.46403e-07, -9.89178e-05, -0.000458918, -0.00196026", \
            "2.9089e-05, -7.85582e-07, -0.000100734, -0.000460679, -0.0019619", \
            "3.97265e-05, 7.97425e-06, -9.58433e-05, -0.000460347, -0.00196441", \
            "9.86918e-05, 6.34734e-05, -4.96476e-05, -0.000433321, -0.00196019", \
            "0.000290075, 0.000251049, 0.000126181, -0.000290542, -0.00188652" \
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
            "507748, 672684, 1.21409e+06, 3.14741e+06, 1.11879e+07", \
            "860134, 1.01982e+06, 1.55647e+06, 3.49e+06, 1.15323e+07", \
            "1.53076e+06, 1.81399e+06, 2.47185e+06, 4.37451e+06, 1.2401e+07", \
            "2.74366e+06, 3.31322e+06, 4.70241e+06, 7.5714e+06, 1.55154e+07", \
            "4.65969e+06, 5.62292e+06, 8.08525e+06, 1.36169e+07, 2.47704e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "448007, 651516, 1.3377e+06, 3.80247e+06, 1.40764e+07", \
            "511469, 677134, 1.3373e+06, 3.80268e+06, 1.40764e+07", \
            "1.07433e+06, 1.20103e+06, 1.59133e+06, 3.80264e+06, 1.40765e+07", \
            "2.52586e+06, 2.85605e+06, 3.56301e+06, 4.95109e+06, 1.40765e+07", \
            "5.33946e+06, 6.03348e+06, 7.6387e+06, 1.05994e+07, 1.66691e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "276187, 340195, 550665, 1.30372e+06, 4.4371e+06", \
            "682215, 775481, 991354, 1.74414e+06, 4.87772e+06", \
            "1.22266e+06, 1.46284e+06, 1.97379e+06, 2.85507e+06, 5.98246e+06", \
            "1.95951e+06, 2.48858e+06, 3.74011e+06, 6.09424e+06, 9.87612e+06", \
            "2.51022e+06, 3.43212e+06, 5.75851e+06, 1.08001e+07, 1.9803e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "180302, 263166, 540935, 1.54243e+06, 5.71195e+06", \
            "352709, 377338, 565127, 1.5426e+06, 5.71189e+06", \
            "970623, 1.04083e+06, 1.1424e+06, 1.66074e+06, 5.71207e+06", \
            "2.45554e+06, 2.73496e+06, 3.26424e+06, 3.85379e+06, 6.02275e+06", \
            "5.3257e+06, 5.97585e+06, 7.42451e+06, 9.76442e+06, 1.18845e+07" \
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
            "0.000160758, 0.000190903, 0.000290678, 0.000647227, 0.00212909", \
            "0.000159827, 0.000189281, 0.00028834, 0.000645021, 0.00212727", \
            "0.000171495, 0.00019863, 0.000293181, 0.000644719, 0.00212431", \
            "0.000231984, 0.000255221, 0.000339155, 0.000670206, 0.00212693", \
            "0.000426875, 0.000445061, 0.000514381, 0.000808262, 0.00219482" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "-1.07748e-05, -4.01632e-05, -0.000139457, -0.000499285, -0.00200069", \
            "-1.14031e-05, -4.14403e-05, -0.000141255, -0.000501035, -0.00200227", \
            "8.84322e-07, -3.14863e-05, -0.000135878, -0.000500701, -0.00200485", \
            "6.2916e-05, 2.66416e-05, -8.80268e-05, -0.000473283, -0.0020008", \
            "0.00025998, 0.000219322, 9.15338e-05, -0.000329044, -0.00192753" \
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
      capacitance : 0.00305176;
      rise_capacitance : 0.00305183;
      fall_capacitance : 0.00305169;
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
      capacitance : 0.00297994;
      rise_capacitance : 0.002979;
      fall_capacitance : 0.00298088;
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
            "2.3806e+06, 2.54002e+06, 2.98041e+06, 4.36951e+06, 1.01509e+07", \
            "2.91132e+06, 3.0713e+06, 3.53097e+06, 4.96596e+06, 1.0734e+07", \
            "4.36688e+06, 4.52127e+06, 4.97851e+06, 6.44478e+06, 1.2252e+07", \
            "9.68396e+06, 9.83426e+06, 1.02911e+07, 1.1782e+07, 1.76386e+07", \
            "2.50125e+07, 2.51852e+07, 2.56982e+07, 2.72839e+07, 3.32333e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "527262, 627786, 971748, 2.25698e+06, 7.65869e+06", \
            "529408, 627009, 971481, 2.25696e+06, 7.65862e+06", \
            "529050, 626345, 971878, 2.25722e+06, 7.65861e+06", \
            "528723, 627754, 972341, 2.25722e+06, 7.65871e+06", \
            "536901, 631628, 972160, 2.25684e+06, 7.65865e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "6.08745e+06, 6.57481e+06, 8.05801e+06, 1.26935e+07, 3.08775e+07", \
            "6.63617e+06, 7.12954e+06, 8.65889e+06, 1.34723e+07, 3.16661e+07", \
            "8.13669e+06, 8.62106e+06, 1.01355e+07, 1.49973e+07, 3.33827e+07", \
            "1.36442e+07, 1.4112e+07, 1.55768e+07, 2.0343e+07, 3.8743e+07", \
            "2.97747e+07, 3.02198e+07, 3.16128e+07, 3.61858e+07, 5.4202e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "558354, 635296, 925671, 2.00614e+06, 6.63356e+06", \
            "555392, 634728, 925907, 2.00681e+06, 6.63356e+06", \
            "558204, 635196, 926143, 2.00697e+06, 6.63336e+06", \
            "558338, 635259, 926276, 2.00686e+06, 6.63361e+06", \
            "556210, 636863, 926133, 2.00614e+06, 6.63335e+06" \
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
            "0.000888348, 0.000955405, 0.00114237, 0.00173722, 0.0042218", \
            "0.000932115, 0.000999429, 0.00119543, 0.00181165, 0.00428999", \
            "0.00110419, 0.0011691, 0.00136429, 0.00199504, 0.00449148", \
            "0.00181265, 0.00187573, 0.00207111, 0.00271349, 0.00523276", \
            "0.00390202, 0.00397489, 0.00419513, 0.00488077, 0.00744286" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00230243, 0.00243446, 0.00282585, 0.00397936, 0.00836558", \
            "0.00234632, 0.00248056, 0.00289003, 0.00411284, 0.00850272", \
            "0.00250682, 0.00263777, 0.00304145, 0.00428317, 0.00874756", \
            "0.00316978, 0.00329421, 0.00367872, 0.00488323, 0.00935344", \
            "0.00521751, 0.00533306, 0.0056898, 0.00681936, 0.0111407" \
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
      capacitance : 0.0148578;
      rise_capacitance : 0.0148571;
      fall_capacitance : 0.0148584;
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
            "983127, 1.05602e+06, 1.30942e+06, 2.2654e+06, 6.35041e+06", \
            "1.4484e+06, 1.52826e+06, 1.79629e+06, 2.76807e+06, 6.85243e+06", \
            "2.60036e+06, 2.68072e+06, 2.95032e+06, 3.92812e+06, 8.01932e+06", \
            "5.83377e+06, 5.9344e+06, 6.25256e+06, 7.32826e+06, 1.15551e+07", \
            "1.33221e+07, 1.34761e+07, 1.39359e+07, 1.53393e+07, 2.02687e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "539776, 640050, 979023, 2.20759e+06, 7.3251e+06", \
            "539682, 639861, 979196, 2.20742e+06, 7.32519e+06", \
            "541407, 641321, 979571, 2.20745e+06, 7.32523e+06", \
            "620468, 717304, 1.04429e+06, 2.24754e+06, 7.32563e+06", \
            "759208, 849173, 1.17515e+06, 2.40387e+06, 7.51085e+06" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "986282, 1.04059e+06, 1.24153e+06, 2.03073e+06, 5.43032e+06", \
            "1.46705e+06, 1.53024e+06, 1.7467e+06, 2.54732e+06, 5.94256e+06", \
            "2.722e+06, 2.78775e+06, 3.00915e+06, 3.81743e+06, 7.21617e+06", \
            "6.45428e+06, 6.54091e+06, 6.8123e+06, 7.71637e+06, 1.12396e+07", \
            "1.54213e+07, 1.5563e+07, 1.59789e+07, 1.72156e+07, 2.14266e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "460950, 544492, 826860, 1.85185e+06, 6.12457e+06", \
            "461016, 544464, 826649, 1.85119e+06, 6.12459e+06", \
            "461266, 544472, 826684, 1.85166e+06, 6.12453e+06", \
            "532016, 610953, 881256, 1.885e+06, 6.12481e+06", \
            "649213, 724566, 992191, 2.0125e+06, 6.27712e+06" \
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
            "0.000599832, 0.000619067, 0.000717188, 0.00117347, 0.0031936", \
            "0.000687928, 0.000719164, 0.000836783, 0.00130627, 0.00332358", \
            "0.00104313, 0.00107938, 0.00120526, 0.00168461, 0.00370656", \
            "0.00204813, 0.0020971, 0.00225326, 0.00278287, 0.00488014", \
            "0.00446758, 0.00453513, 0.00474307, 0.00539091, 0.00771263" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00122592, 0.00117962, 0.00107032, 0.000805747, -0.000152444", \
            "0.00131864, 0.00128719, 0.00120024, 0.000946438, -1.82924e-05", \
            "0.00170547, 0.00168137, 0.001607, 0.00136645, 0.000404766", \
            "0.00282703, 0.00281862, 0.00278102, 0.00260434, 0.0017302", \
            "0.00551078, 0.00552494, 0.00555016, 0.00551797, 0.00491835" \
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
      capacitance : 0.00681207;
      rise_capacitance : 0.0068116;
      fall_capacitance : 0.00681255;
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
            "1.68267e+06, 1.89226e+06, 2.5918e+06, 5.11843e+06, 1.5669e+07", \
            "2.06888e+06, 2.28817e+06, 3.00709e+06, 5.55564e+06, 1.61184e+07", \
            "3.23714e+06, 3.45913e+06, 4.18729e+06, 6.75697e+06, 1.73402e+07", \
            "7.37143e+06, 7.70326e+06, 8.55422e+06, 1.11715e+07, 2.1789e+07", \
            "1.58745e+07, 1.67203e+07, 1.89216e+07, 2.35492e+07, 3.456e+07" \
          );
        }
        rise_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.0882e+06, 1.30698e+06, 2.03723e+06, 4.68034e+06, 1.57153e+07", \
            "1.08961e+06, 1.30896e+06, 2.03924e+06, 4.68148e+06, 1.57156e+07", \
            "1.09098e+06, 1.3108e+06, 2.04094e+06, 4.68231e+06, 1.5716e+07", \
            "1.73584e+06, 1.82718e+06, 2.25197e+06, 4.6843e+06, 1.57164e+07", \
            "4.07816e+06, 4.32489e+06, 4.93736e+06, 6.1713e+06, 1.57166e+07" \
          );
        }
        cell_fall (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "1.40367e+06, 1.58378e+06, 2.18213e+06, 4.33459e+06, 1.33086e+07", \
            "1.81297e+06, 1.99931e+06, 2.61058e+06, 4.77798e+06, 1.37603e+07", \
            "3.0187e+06, 3.20802e+06, 3.82746e+06, 6.01091e+06, 1.50078e+07", \
            "7.08634e+06, 7.4112e+06, 8.23533e+06, 1.04844e+07, 1.95171e+07", \
            "1.52844e+07, 1.61123e+07, 1.82593e+07, 2.2751e+07, 3.24095e+07" \
          );
        }
        fall_transition (del_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "936244, 1.12215e+06, 1.74728e+06, 4.00711e+06, 1.34447e+07", \
            "937535, 1.12439e+06, 1.74827e+06, 4.00803e+06, 1.3445e+07", \
            "937857, 1.12422e+06, 1.74907e+06, 4.00884e+06, 1.34452e+07", \
            "1.69459e+06, 1.77799e+06, 2.07068e+06, 4.00999e+06, 1.34456e+07", \
            "3.95689e+06, 4.18761e+06, 4.75791e+06, 5.85886e+06, 1.34461e+07" \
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
            "0.000592759, 0.00064165, 0.000805879, 0.00140253, 0.00390016", \
            "0.000573826, 0.00062576, 0.00079596, 0.00139912, 0.00390063", \
            "0.000601689, 0.000654907, 0.000828714, 0.00143896, 0.00394688", \
            "0.000767925, 0.000830789, 0.00102469, 0.00165578, 0.00417732", \
            "0.00111127, 0.00119474, 0.00145088, 0.00222345, 0.00485464" \
          );
        }
        fall_power (pwr_5x5) {
          index_1 ("200000, 1e+06, 3e+06, 1e+07, 3e+07");
          index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
          values ( \
            "0.00032069, 0.00031043, 0.000276288, 0.000155166, -0.000342768", \
            "0.000306721, 0.000298757, 0.000269149, 0.000153193, -0.000341719", \
            "0.00034873, 0.000342366, 0.00031671, 0.000207382, -0.000282022", \
            "0.000536961, 0.000542623, 0.000543763, 0.000465117, -6.89506e-06", \
            "0.000908515, 0.000936895, 0.00100664, 0.00109543, 0.000779069" \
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
