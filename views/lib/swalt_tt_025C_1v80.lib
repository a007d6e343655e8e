/* SWALT standard cells, corner tt_025C_1v80: SKY130 tt models, 25 C, 1.8 V.
 * Made by characterisation/char.py from ngspice runs on swalt_inv_1.pex.spice. Do not edit: regenerate.
 * Delays 50-50 %; transitions are the 20-80 % times, used as they are
 * (slew_derate_from_library 1). Input capacitance: charge from the input source / VDD at input
 * slew 0.15 ns and load 0.0005 pF. Area = width (FIXED_BBOX) x 4.08 um.
 * Internal power (rise_power / fall_power: energy per output transition of Y, in pJ = pF x V^2):
 *   E_supply = VDD x the time integral of the current drawn from VPWR and VPB (not from the input
 *   source) over the edge window. Output fall: from the start of the input rise to the start of the
 *   input fall; output rise: from there to the end. Each window is the input ramp plus 12 ns,
 *   and Y is within 0.1 % of VDD of its rail at its end.
 *   value = E_supply - leakage power of the state after the edge x window length - C x VDD^2 / 2,
 *   C = the load index (total_output_net_capacitance). C x VDD^2 / 2 comes off EACH edge, as in the
 *   sky130_fd_sc_* libraries, so fall_power goes negative (about -C x VDD^2 / 2) at large loads, and
 *   rise + fall = supply energy of a cycle - leakage - C x VDD^2.
 */
library (swalt_tt_025C_1v80) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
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
    cell_leakage_power : 0.237619;
    leakage_power () {
      when : "!A";
      value : 0.00019842;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.475039;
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
      capacitance : 0.00268499;
      rise_capacitance : 0.00268503;
      fall_capacitance : 0.00268494;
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
          values ( \
            "0.0217768, 0.0324442, 0.0656725, 0.182167, 0.665477", \
            "0.035982, 0.0469633, 0.0799535, 0.197003, 0.680755", \
            "0.0555287, 0.0752558, 0.11878, 0.235274, 0.719167", \
            "0.0899038, 0.123466, 0.203284, 0.371857, 0.855571", \
            "0.150389, 0.200515, 0.32514, 0.615296, 1.2547" \
          );
        }
        rise_transition (del_5x5) {
          values ( \
            "0.0188733, 0.033349, 0.0816535, 0.255615, 0.980487", \
            "0.0249293, 0.0359502, 0.0816415, 0.255616, 0.980488", \
            "0.0454731, 0.0600105, 0.0955267, 0.255612, 0.980488", \
            "0.0876115, 0.114475, 0.175042, 0.308453, 0.980489", \
            "0.176985, 0.215571, 0.316108, 0.538, 1.0958" \
          );
        }
        cell_fall (del_5x5) {
          values ( \
            "0.0149731, 0.0208245, 0.0391293, 0.103658, 0.37172", \
            "0.0261241, 0.0345049, 0.0538746, 0.118652, 0.386838", \
            "0.0370689, 0.052025, 0.0852119, 0.156555, 0.424711", \
            "0.046352, 0.0733198, 0.134641, 0.263779, 0.55827", \
            "0.0320991, 0.0769955, 0.181083, 0.405717, 0.896447" \
          );
        }
        fall_transition (del_5x5) {
          values ( \
            "0.00917876, 0.0164017, 0.0403173, 0.126189, 0.483873", \
            "0.0158694, 0.0214071, 0.0412485, 0.126199, 0.483875", \
            "0.0309664, 0.0404031, 0.0619353, 0.130298, 0.483877", \
            "0.0690077, 0.0854516, 0.123267, 0.205551, 0.493947", \
            "0.156423, 0.18306, 0.245337, 0.382522, 0.697781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (pwr_5x5) {
          values ( \
            "0.00814225, 0.0108045, 0.0191396, 0.0484226, 0.169966", \
            "0.00789155, 0.0104109, 0.0187582, 0.0482304, 0.169907", \
            "0.00825817, 0.0106311, 0.0187041, 0.0480367, 0.169808", \
            "0.0103218, 0.0124508, 0.0200483, 0.0486139, 0.169855", \
            "0.0173074, 0.0189778, 0.0256931, 0.0527973, 0.171851" \
          );
        }
        fall_power (pwr_5x5) {
          values ( \
            "-0.0019682, -0.00423746, -0.0122059, -0.0413082, -0.16279", \
            "-0.0024139, -0.00465847, -0.0124633, -0.0414027, -0.162812", \
            "-0.00241976, -0.00482204, -0.0127264, -0.0415676, -0.162865", \
            "-0.000785891, -0.00368126, -0.0123137, -0.0416023, -0.162927", \
            "0.0059845, 0.00237821, -0.00801435, -0.0397112, -0.162361" \
          );
        }
      }
    }
  }
  cell (swalt_tap) {
    /* well and substrate tie: no logic, no devices */
    area : 1.8768;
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
