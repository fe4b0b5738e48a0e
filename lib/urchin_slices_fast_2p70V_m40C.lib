/* urchin-slices: ECL/CML cells for IHP SG13G2, fast corner (hbt_bcs, res_bcs), -40 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.540..-1.539 V over the cells.
   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by
   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the
   difference, transitions 20..80 % of the differential swing. */
library (urchin_slices_fast_2p70V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1uW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 2.70;
  operating_conditions (urchin_slices_fast_2p70V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 2.70;
    tree_type : balanced_tree;
  }
  default_operating_conditions : urchin_slices_fast_2p70V_m40C;
  voltage_map (GND, 0.0);
  voltage_map (VEE, -2.70);
  voltage_map (VBIAS, -1.54);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 50.0;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.00, 6.00, 10.00, 16.00, 25.00");
    index_2 ("2.00, 4.00, 10.00, 18.00, 30.00");
  }
  cell (ecl_biasref) {
    area : 475.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5779.9;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
  }
  cell (ecl_clkbuf) {
    area : 435.4560;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5095.4;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.26;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.26;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("0.33, 0.43, 0.77, 1.28, 2.04", \
                "0.34, 0.44, 0.74, 1.20, 1.98", \
                "0.35, 0.45, 0.74, 1.15, 1.83", \
                "0.37, 0.46, 0.76, 1.15, 1.76", \
                "0.40, 0.49, 0.78, 1.17, 1.76");
        }
        cell_fall (delay_5x5) {
        values ("0.31, 0.41, 0.75, 1.26, 2.02", \
                "0.30, 0.40, 0.71, 1.16, 1.94", \
                "0.29, 0.39, 0.68, 1.09, 1.76", \
                "0.27, 0.37, 0.66, 1.05, 1.67", \
                "0.25, 0.34, 0.63, 1.02, 1.61");
        }
        rise_transition (delay_5x5) {
        values ("3.98, 3.98, 4.08, 4.47, 5.74", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.04, 16.11", \
                "24.99, 24.98, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.97, 3.98, 4.07, 4.46, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.85", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
                "24.98, 24.99, 24.99, 25.00, 25.03");
        }
      }
    }
    pin (YN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("0.31, 0.41, 0.75, 1.26, 2.02", \
                "0.30, 0.40, 0.71, 1.16, 1.94", \
                "0.29, 0.39, 0.68, 1.09, 1.76", \
                "0.27, 0.37, 0.66, 1.05, 1.67", \
                "0.25, 0.34, 0.63, 1.02, 1.61");
        }
        cell_fall (delay_5x5) {
        values ("0.33, 0.43, 0.77, 1.28, 2.04", \
                "0.34, 0.44, 0.74, 1.20, 1.98", \
                "0.35, 0.45, 0.74, 1.15, 1.83", \
                "0.37, 0.46, 0.76, 1.15, 1.76", \
                "0.40, 0.49, 0.78, 1.17, 1.76");
        }
        rise_transition (delay_5x5) {
        values ("3.97, 3.98, 4.07, 4.46, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.85", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
                "24.98, 24.99, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.98, 3.98, 4.08, 4.47, 5.74", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.04, 16.11", \
                "24.99, 24.98, 24.99, 25.00, 25.03");
        }
      }
    }
  }
  cell (ecl_databuf) {
    area : 411.2640;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5316.0;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.75;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.75;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("1.53, 1.76, 2.41, 3.25, 4.55", \
                "1.68, 1.93, 2.61, 3.50, 4.84", \
                "1.90, 2.18, 2.92, 3.86, 5.25", \
                "2.12, 2.42, 3.26, 4.27, 5.71", \
                "2.36, 2.70, 3.63, 4.75, 6.29");
        }
        cell_fall (delay_5x5) {
        values ("1.34, 1.57, 2.23, 3.09, 4.39", \
                "1.41, 1.65, 2.34, 3.23, 4.59", \
                "1.45, 1.72, 2.47, 3.40, 4.80", \
                "1.41, 1.71, 2.55, 3.55, 4.99", \
                "1.26, 1.59, 2.52, 3.64, 5.17");
        }
        rise_transition (delay_5x5) {
        values ("2.19, 2.43, 3.29, 5.28, 8.35", \
                "2.70, 2.97, 3.87, 5.41, 8.44", \
                "3.71, 3.98, 4.90, 6.33, 8.78", \
                "5.33, 5.55, 6.39, 7.78, 10.08", \
                "7.85, 8.03, 8.73, 9.95, 12.13");
        }
        fall_transition (delay_5x5) {
        values ("2.32, 2.55, 3.43, 5.37, 8.40", \
                "2.82, 3.08, 4.04, 5.55, 8.53", \
                "3.80, 4.08, 5.04, 6.53, 8.94", \
                "5.40, 5.62, 6.49, 7.94, 10.31", \
                "7.93, 8.10, 8.82, 10.08, 12.34");
        }
      }
    }
    pin (YN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("1.34, 1.57, 2.23, 3.09, 4.39", \
                "1.41, 1.65, 2.34, 3.23, 4.59", \
                "1.45, 1.72, 2.47, 3.40, 4.80", \
                "1.41, 1.71, 2.55, 3.55, 4.99", \
                "1.26, 1.59, 2.52, 3.64, 5.17");
        }
        cell_fall (delay_5x5) {
        values ("1.53, 1.76, 2.41, 3.25, 4.55", \
                "1.68, 1.93, 2.61, 3.50, 4.84", \
                "1.90, 2.18, 2.92, 3.86, 5.25", \
                "2.12, 2.42, 3.26, 4.27, 5.71", \
                "2.36, 2.70, 3.63, 4.75, 6.29");
        }
        rise_transition (delay_5x5) {
        values ("2.32, 2.55, 3.43, 5.37, 8.40", \
                "2.82, 3.08, 4.04, 5.55, 8.53", \
                "3.80, 4.08, 5.04, 6.53, 8.94", \
                "5.40, 5.62, 6.49, 7.94, 10.31", \
                "7.93, 8.10, 8.82, 10.08, 12.34");
        }
        fall_transition (delay_5x5) {
        values ("2.19, 2.43, 3.29, 5.28, 8.35", \
                "2.70, 2.97, 3.87, 5.41, 8.44", \
                "3.71, 3.98, 4.90, 6.33, 8.78", \
                "5.33, 5.55, 6.39, 7.78, 10.08", \
                "7.85, 8.03, 8.73, 9.95, 12.13");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 11550.6;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.24;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.24;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("5.05, 5.27, 5.94, 6.89, 8.36", \
                "5.27, 5.48, 6.10, 6.97, 8.37", \
                "5.60, 5.82, 6.46, 7.32, 8.62", \
                "5.91, 6.15, 6.84, 7.74, 9.09", \
                "6.24, 6.52, 7.30, 8.30, 9.73");
        }
        cell_fall (delay_5x5) {
        values ("4.99, 5.21, 5.89, 6.85, 8.32", \
                "5.21, 5.41, 6.04, 6.92, 8.34", \
                "5.53, 5.75, 6.39, 7.27, 8.58", \
                "5.84, 6.08, 6.77, 7.68, 9.04", \
                "6.16, 6.43, 7.23, 8.23, 9.67");
        }
        rise_transition (delay_5x5) {
        values ("5.88, 6.34, 7.76, 9.69, 12.67", \
                "5.67, 6.10, 7.49, 9.42, 12.41", \
                "5.72, 6.07, 7.23, 9.09, 12.06", \
                "6.26, 6.60, 7.65, 9.15, 11.64", \
                "7.20, 7.52, 8.50, 9.88, 12.10");
        }
        fall_transition (delay_5x5) {
        values ("6.02, 6.50, 8.02, 10.02, 12.91", \
                "5.65, 6.10, 7.57, 9.52, 12.35", \
                "5.50, 5.87, 7.07, 8.94, 11.77", \
                "6.09, 6.43, 7.52, 9.03, 11.40", \
                "7.12, 7.44, 8.48, 9.92, 12.18");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("4.99, 5.21, 5.89, 6.85, 8.32", \
                "5.21, 5.41, 6.04, 6.92, 8.34", \
                "5.53, 5.75, 6.39, 7.27, 8.58", \
                "5.84, 6.08, 6.77, 7.68, 9.04", \
                "6.16, 6.43, 7.23, 8.23, 9.67");
        }
        cell_fall (delay_5x5) {
        values ("5.05, 5.27, 5.94, 6.89, 8.36", \
                "5.27, 5.48, 6.10, 6.97, 8.37", \
                "5.60, 5.82, 6.46, 7.32, 8.62", \
                "5.91, 6.15, 6.84, 7.74, 9.09", \
                "6.24, 6.52, 7.30, 8.30, 9.73");
        }
        rise_transition (delay_5x5) {
        values ("6.02, 6.50, 8.02, 10.02, 12.91", \
                "5.65, 6.10, 7.57, 9.52, 12.35", \
                "5.50, 5.87, 7.07, 8.94, 11.77", \
                "6.09, 6.43, 7.52, 9.03, 11.40", \
                "7.12, 7.44, 8.48, 9.92, 12.18");
        }
        fall_transition (delay_5x5) {
        values ("5.88, 6.34, 7.76, 9.69, 12.67", \
                "5.67, 6.10, 7.49, 9.42, 12.41", \
                "5.72, 6.07, 7.23, 9.09, 12.06", \
                "6.26, 6.60, 7.65, 9.15, 11.64", \
                "7.20, 7.52, 8.50, 9.88, 12.10");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 28057.9;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.36;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.36;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("12.80, 13.02, 13.67, 14.55, 15.95", \
                "12.94, 13.15, 13.80, 14.68, 16.07", \
                "13.20, 13.41, 14.04, 14.92, 16.29", \
                "13.44, 13.65, 14.28, 15.15, 16.51", \
                "13.66, 13.87, 14.52, 15.39, 16.74");
        }
        cell_fall (delay_5x5) {
        values ("12.70, 12.92, 13.58, 14.48, 15.88", \
                "12.84, 13.06, 13.71, 14.61, 16.00", \
                "13.10, 13.32, 13.96, 14.84, 16.22", \
                "13.34, 13.55, 14.21, 15.08, 16.46", \
                "13.56, 13.78, 14.42, 15.31, 16.69");
        }
        rise_transition (delay_5x5) {
        values ("6.52, 6.97, 8.38, 10.28, 12.91", \
                "6.46, 6.91, 8.33, 10.23, 12.87", \
                "6.33, 6.78, 8.19, 10.10, 12.74", \
                "6.42, 6.87, 8.08, 9.95, 12.60", \
                "6.46, 6.90, 8.28, 10.22, 12.54");
        }
        fall_transition (delay_5x5) {
        values ("6.41, 6.88, 8.33, 10.34, 13.35", \
                "6.34, 6.81, 8.27, 10.27, 13.33", \
                "6.28, 6.74, 8.20, 10.21, 13.26", \
                "6.14, 6.58, 8.15, 10.16, 13.23", \
                "6.21, 6.64, 8.00, 9.87, 13.16");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("12.70, 12.92, 13.58, 14.48, 15.88", \
                "12.84, 13.06, 13.71, 14.61, 16.00", \
                "13.10, 13.32, 13.96, 14.84, 16.22", \
                "13.34, 13.55, 14.21, 15.08, 16.46", \
                "13.56, 13.78, 14.42, 15.31, 16.69");
        }
        cell_fall (delay_5x5) {
        values ("12.80, 13.02, 13.67, 14.55, 15.95", \
                "12.94, 13.15, 13.80, 14.68, 16.07", \
                "13.20, 13.41, 14.04, 14.92, 16.29", \
                "13.44, 13.65, 14.28, 15.15, 16.51", \
                "13.66, 13.87, 14.52, 15.39, 16.74");
        }
        rise_transition (delay_5x5) {
        values ("6.41, 6.88, 8.33, 10.34, 13.35", \
                "6.34, 6.81, 8.27, 10.27, 13.33", \
                "6.28, 6.74, 8.20, 10.21, 13.26", \
                "6.14, 6.58, 8.15, 10.16, 13.23", \
                "6.21, 6.64, 8.00, 9.87, 13.16");
        }
        fall_transition (delay_5x5) {
        values ("6.52, 6.97, 8.38, 10.28, 12.91", \
                "6.46, 6.91, 8.33, 10.23, 12.87", \
                "6.33, 6.78, 8.19, 10.10, 12.74", \
                "6.42, 6.87, 8.08, 9.95, 12.60", \
                "6.46, 6.90, 8.28, 10.22, 12.54");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5778.8;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.20;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("2.73");
        }
        fall_constraint (scalar) {
          values ("2.73");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-1.95");
        }
        fall_constraint (scalar) {
          values ("-1.95");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.20;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.66;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.66;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("3.70, 3.90, 4.51, 5.42, 6.94", \
                "3.80, 4.02, 4.64, 5.51, 6.88", \
                "3.81, 4.04, 4.72, 5.61, 6.98", \
                "3.62, 3.88, 4.63, 5.59, 7.00", \
                "3.18, 3.49, 4.38, 5.46, 6.96");
        }
        cell_fall (delay_5x5) {
        values ("3.64, 3.84, 4.46, 5.36, 6.87", \
                "3.74, 3.96, 4.59, 5.45, 6.81", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.57, 3.83, 4.58, 5.54, 6.95", \
                "3.14, 3.46, 4.34, 5.42, 6.92");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.79, 6.34, 8.40, 11.53", \
                "4.22, 4.64, 6.16, 8.26, 11.40", \
                "4.68, 5.06, 6.26, 8.03, 11.21", \
                "5.28, 5.66, 6.85, 8.53, 11.16", \
                "6.31, 6.69, 7.86, 9.48, 12.03");
        }
        fall_transition (delay_5x5) {
        values ("4.18, 4.74, 6.29, 8.38, 11.52", \
                "4.18, 4.60, 6.12, 8.23, 11.39", \
                "4.66, 5.03, 6.23, 8.00, 11.20", \
                "5.28, 5.65, 6.84, 8.52, 11.15", \
                "6.33, 6.71, 7.87, 9.48, 12.02");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.76, 2.95, 3.56, 4.44, 5.98", \
                "3.04, 3.24, 3.87, 4.72, 6.07", \
                "3.44, 3.66, 4.31, 5.18, 6.52", \
                "3.89, 4.13, 4.84, 5.74, 7.08", \
                "4.36, 4.63, 5.43, 6.42, 7.82");
        }
        cell_fall (delay_5x5) {
        values ("2.57, 2.78, 3.38, 4.24, 5.77", \
                "2.75, 2.97, 3.60, 4.46, 5.78", \
                "2.98, 3.20, 3.85, 4.72, 6.06", \
                "3.16, 3.40, 4.10, 5.00, 6.34", \
                "3.23, 3.50, 4.29, 5.28, 6.68");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.82, 6.37, 8.44, 11.54", \
                "4.34, 4.76, 6.34, 8.41, 11.50", \
                "5.11, 5.46, 6.60, 8.42, 11.51", \
                "6.32, 6.63, 7.66, 9.19, 11.69", \
                "8.34, 8.58, 9.42, 10.74, 12.94");
        }
        fall_transition (delay_5x5) {
        values ("4.12, 4.71, 6.32, 8.42, 11.55", \
                "4.33, 4.70, 6.25, 8.38, 11.50", \
                "5.10, 5.45, 6.60, 8.32, 11.44", \
                "6.28, 6.59, 7.60, 9.12, 11.56", \
                "8.26, 8.50, 9.32, 10.59, 12.75");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("3.64, 3.84, 4.46, 5.36, 6.87", \
                "3.74, 3.96, 4.59, 5.45, 6.81", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.57, 3.83, 4.58, 5.54, 6.95", \
                "3.14, 3.46, 4.34, 5.42, 6.92");
        }
        cell_fall (delay_5x5) {
        values ("3.70, 3.90, 4.51, 5.42, 6.94", \
                "3.80, 4.02, 4.64, 5.51, 6.88", \
                "3.81, 4.04, 4.72, 5.61, 6.98", \
                "3.62, 3.88, 4.63, 5.59, 7.00", \
                "3.18, 3.49, 4.38, 5.46, 6.96");
        }
        rise_transition (delay_5x5) {
        values ("4.18, 4.74, 6.29, 8.38, 11.52", \
                "4.18, 4.60, 6.12, 8.23, 11.39", \
                "4.66, 5.03, 6.23, 8.00, 11.20", \
                "5.28, 5.65, 6.84, 8.52, 11.15", \
                "6.33, 6.71, 7.87, 9.48, 12.02");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.79, 6.34, 8.40, 11.53", \
                "4.22, 4.64, 6.16, 8.26, 11.40", \
                "4.68, 5.06, 6.26, 8.03, 11.21", \
                "5.28, 5.66, 6.85, 8.53, 11.16", \
                "6.31, 6.69, 7.86, 9.48, 12.03");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.57, 2.78, 3.38, 4.24, 5.77", \
                "2.75, 2.97, 3.60, 4.46, 5.78", \
                "2.98, 3.20, 3.85, 4.72, 6.06", \
                "3.16, 3.40, 4.10, 5.00, 6.34", \
                "3.23, 3.50, 4.29, 5.28, 6.68");
        }
        cell_fall (delay_5x5) {
        values ("2.76, 2.95, 3.56, 4.44, 5.98", \
                "3.04, 3.24, 3.87, 4.72, 6.07", \
                "3.44, 3.66, 4.31, 5.18, 6.52", \
                "3.89, 4.13, 4.84, 5.74, 7.08", \
                "4.36, 4.63, 5.43, 6.42, 7.82");
        }
        rise_transition (delay_5x5) {
        values ("4.12, 4.71, 6.32, 8.42, 11.55", \
                "4.33, 4.70, 6.25, 8.38, 11.50", \
                "5.10, 5.45, 6.60, 8.32, 11.44", \
                "6.28, 6.59, 7.60, 9.12, 11.56", \
                "8.26, 8.50, 9.32, 10.59, 12.75");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.82, 6.37, 8.44, 11.54", \
                "4.34, 4.76, 6.34, 8.41, 11.50", \
                "5.11, 5.46, 6.60, 8.42, 11.51", \
                "6.32, 6.63, 7.66, 9.19, 11.69", \
                "8.34, 8.58, 9.42, 10.74, 12.94");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5777.7;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.76;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("2.15");
        }
        fall_constraint (scalar) {
          values ("2.15");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-1.37");
        }
        fall_constraint (scalar) {
          values ("-1.37");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.76;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.45;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.45;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
        values ("3.66, 3.86, 4.48, 5.39, 6.91", \
                "3.75, 3.97, 4.60, 5.46, 6.83", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.54, 3.80, 4.56, 5.52, 6.93", \
                "3.06, 3.38, 4.28, 5.37, 6.88");
        }
        cell_fall (delay_5x5) {
        values ("3.59, 3.79, 4.41, 5.31, 6.82", \
                "3.69, 3.90, 4.53, 5.39, 6.75", \
                "3.68, 3.91, 4.59, 5.48, 6.85", \
                "3.47, 3.73, 4.49, 5.46, 6.87", \
                "3.01, 3.33, 4.23, 5.32, 6.83");
        }
        rise_transition (delay_5x5) {
        values ("4.14, 4.69, 6.23, 8.30, 11.45", \
                "4.11, 4.52, 6.05, 8.15, 11.31", \
                "4.57, 4.95, 6.15, 7.91, 11.10", \
                "5.19, 5.56, 6.75, 8.43, 11.05", \
                "6.20, 6.59, 7.75, 9.37, 11.92");
        }
        fall_transition (delay_5x5) {
        values ("4.06, 4.61, 6.17, 8.26, 11.41", \
                "4.08, 4.49, 5.98, 8.10, 11.27", \
                "4.56, 4.93, 6.12, 7.87, 11.06", \
                "5.18, 5.55, 6.73, 8.40, 11.02", \
                "6.21, 6.59, 7.75, 9.36, 11.90");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.73, 2.93, 3.54, 4.43, 5.96", \
                "3.00, 3.21, 3.84, 4.70, 6.05", \
                "3.40, 3.62, 4.27, 5.15, 6.49", \
                "3.84, 4.08, 4.79, 5.70, 7.04", \
                "4.29, 4.57, 5.37, 6.37, 7.78");
        }
        cell_fall (delay_5x5) {
        values ("2.55, 2.75, 3.37, 4.23, 5.74", \
                "2.72, 2.93, 3.57, 4.43, 5.76", \
                "2.94, 3.16, 3.81, 4.68, 6.03", \
                "3.11, 3.35, 4.05, 4.95, 6.30", \
                "3.16, 3.44, 4.23, 5.22, 6.63");
        }
        rise_transition (delay_5x5) {
        values ("4.17, 4.72, 6.28, 8.34, 11.44", \
                "4.28, 4.69, 6.24, 8.31, 11.39", \
                "5.05, 5.40, 6.53, 8.32, 11.40", \
                "6.26, 6.57, 7.59, 9.12, 11.60", \
                "8.29, 8.53, 9.37, 10.67, 12.87");
        }
        fall_transition (delay_5x5) {
        values ("4.04, 4.61, 6.22, 8.32, 11.43", \
                "4.28, 4.65, 6.15, 8.27, 11.39", \
                "5.05, 5.39, 6.54, 8.24, 11.33", \
                "6.22, 6.53, 7.53, 9.04, 11.48", \
                "8.20, 8.44, 9.25, 10.51, 12.66");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_5x5) {
        values ("3.59, 3.79, 4.41, 5.31, 6.82", \
                "3.69, 3.90, 4.53, 5.39, 6.75", \
                "3.68, 3.91, 4.59, 5.48, 6.85", \
                "3.47, 3.73, 4.49, 5.46, 6.87", \
                "3.01, 3.33, 4.23, 5.32, 6.83");
        }
        cell_fall (delay_5x5) {
        values ("3.66, 3.86, 4.48, 5.39, 6.91", \
                "3.75, 3.97, 4.60, 5.46, 6.83", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.54, 3.80, 4.56, 5.52, 6.93", \
                "3.06, 3.38, 4.28, 5.37, 6.88");
        }
        rise_transition (delay_5x5) {
        values ("4.06, 4.61, 6.17, 8.26, 11.41", \
                "4.08, 4.49, 5.98, 8.10, 11.27", \
                "4.56, 4.93, 6.12, 7.87, 11.06", \
                "5.18, 5.55, 6.73, 8.40, 11.02", \
                "6.21, 6.59, 7.75, 9.36, 11.90");
        }
        fall_transition (delay_5x5) {
        values ("4.14, 4.69, 6.23, 8.30, 11.45", \
                "4.11, 4.52, 6.05, 8.15, 11.31", \
                "4.57, 4.95, 6.15, 7.91, 11.10", \
                "5.19, 5.56, 6.75, 8.43, 11.05", \
                "6.20, 6.59, 7.75, 9.37, 11.92");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.55, 2.75, 3.37, 4.23, 5.74", \
                "2.72, 2.93, 3.57, 4.43, 5.76", \
                "2.94, 3.16, 3.81, 4.68, 6.03", \
                "3.11, 3.35, 4.05, 4.95, 6.30", \
                "3.16, 3.44, 4.23, 5.22, 6.63");
        }
        cell_fall (delay_5x5) {
        values ("2.73, 2.93, 3.54, 4.43, 5.96", \
                "3.00, 3.21, 3.84, 4.70, 6.05", \
                "3.40, 3.62, 4.27, 5.15, 6.49", \
                "3.84, 4.08, 4.79, 5.70, 7.04", \
                "4.29, 4.57, 5.37, 6.37, 7.78");
        }
        rise_transition (delay_5x5) {
        values ("4.04, 4.61, 6.22, 8.32, 11.43", \
                "4.28, 4.65, 6.15, 8.27, 11.39", \
                "5.05, 5.39, 6.54, 8.24, 11.33", \
                "6.22, 6.53, 7.53, 9.04, 11.48", \
                "8.20, 8.44, 9.25, 10.51, 12.66");
        }
        fall_transition (delay_5x5) {
        values ("4.17, 4.72, 6.28, 8.34, 11.44", \
                "4.28, 4.69, 6.24, 8.31, 11.39", \
                "5.05, 5.40, 6.53, 8.32, 11.40", \
                "6.26, 6.57, 7.59, 9.12, 11.60", \
                "8.29, 8.53, 9.37, 10.67, 12.87");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 11550.6;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 4.29;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("2.15");
        }
        fall_constraint (scalar) {
          values ("1.56");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.78");
        }
        fall_constraint (scalar) {
          values ("-1.37");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 4.29;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.23;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.23;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("4.11, 4.32, 4.93, 5.82, 7.25", \
                "4.34, 4.55, 5.15, 5.98, 7.30", \
                "4.58, 4.80, 5.44, 6.30, 7.61", \
                "4.72, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.95, 8.46");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.36, 4.97, 5.86, 7.31", \
                "4.39, 4.59, 5.19, 6.02, 7.35", \
                "4.63, 4.85, 5.49, 6.35, 7.66", \
                "4.76, 5.01, 5.73, 6.66, 8.03", \
                "4.77, 5.07, 5.94, 7.01, 8.51");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.68, 6.06, 7.99, 11.11", \
                "4.30, 4.66, 5.90, 7.83, 10.95", \
                "4.71, 5.04, 6.08, 7.71, 10.82", \
                "5.34, 5.69, 6.78, 8.35, 10.95", \
                "6.27, 6.65, 7.77, 9.38, 11.91");
        }
        fall_transition (delay_5x5) {
        values ("4.23, 4.69, 6.12, 8.09, 11.04", \
                "4.17, 4.54, 5.76, 7.64, 10.53", \
                "4.39, 4.72, 5.70, 7.21, 9.98", \
                "5.03, 5.36, 6.36, 7.80, 10.08", \
                "6.08, 6.44, 7.49, 8.94, 11.25");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("4.15, 4.36, 4.97, 5.86, 7.31", \
                "4.39, 4.59, 5.19, 6.02, 7.35", \
                "4.63, 4.85, 5.49, 6.35, 7.66", \
                "4.76, 5.01, 5.73, 6.66, 8.03", \
                "4.77, 5.07, 5.94, 7.01, 8.51");
        }
        cell_fall (delay_5x5) {
        values ("4.11, 4.32, 4.93, 5.82, 7.25", \
                "4.34, 4.55, 5.15, 5.98, 7.30", \
                "4.58, 4.80, 5.44, 6.30, 7.61", \
                "4.72, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.95, 8.46");
        }
        rise_transition (delay_5x5) {
        values ("4.23, 4.69, 6.12, 8.09, 11.04", \
                "4.17, 4.54, 5.76, 7.64, 10.53", \
                "4.39, 4.72, 5.70, 7.21, 9.98", \
                "5.03, 5.36, 6.36, 7.80, 10.08", \
                "6.08, 6.44, 7.49, 8.94, 11.25");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.68, 6.06, 7.99, 11.11", \
                "4.30, 4.66, 5.90, 7.83, 10.95", \
                "4.71, 5.04, 6.08, 7.71, 10.82", \
                "5.34, 5.69, 6.78, 8.35, 10.95", \
                "6.27, 6.65, 7.77, 9.38, 11.91");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 23064.5;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    pin (A) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.81;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.81;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("1.08, 1.12, 1.23, 1.37, 1.56", \
                "1.22, 1.26, 1.37, 1.52, 1.73", \
                "1.40, 1.44, 1.57, 1.74, 1.98", \
                "1.62, 1.67, 1.80, 1.99, 2.25", \
                "1.93, 1.98, 2.12, 2.31, 2.59");
        }
        cell_fall (delay_5x5) {
        values ("0.82, 0.85, 0.96, 1.10, 1.29", \
                "0.81, 0.85, 0.97, 1.11, 1.32", \
                "0.72, 0.77, 0.90, 1.06, 1.30", \
                "0.55, 0.59, 0.73, 0.91, 1.17", \
                "0.26, 0.31, 0.45, 0.63, 0.91");
        }
        rise_transition (delay_5x5) {
        values ("1.71, 1.74, 1.79, 1.90, 2.09", \
                "2.13, 2.15, 2.22, 2.32, 2.51", \
                "3.06, 3.08, 3.12, 3.22, 3.37", \
                "4.59, 4.60, 4.63, 4.70, 4.82", \
                "6.99, 6.99, 7.03, 7.07, 7.15");
        }
        fall_transition (delay_5x5) {
        values ("1.70, 1.72, 1.80, 1.91, 2.05", \
                "2.12, 2.14, 2.22, 2.32, 2.50", \
                "3.09, 3.11, 3.16, 3.24, 3.37", \
                "4.63, 4.64, 4.67, 4.73, 4.84", \
                "7.04, 7.05, 7.07, 7.11, 7.19");
        }
      }
    }
    pin (YN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("0.82, 0.85, 0.96, 1.10, 1.29", \
                "0.81, 0.85, 0.97, 1.11, 1.32", \
                "0.72, 0.77, 0.90, 1.06, 1.30", \
                "0.55, 0.59, 0.73, 0.91, 1.17", \
                "0.26, 0.31, 0.45, 0.63, 0.91");
        }
        cell_fall (delay_5x5) {
        values ("1.08, 1.12, 1.23, 1.37, 1.56", \
                "1.22, 1.26, 1.37, 1.52, 1.73", \
                "1.40, 1.44, 1.57, 1.74, 1.98", \
                "1.62, 1.67, 1.80, 1.99, 2.25", \
                "1.93, 1.98, 2.12, 2.31, 2.59");
        }
        rise_transition (delay_5x5) {
        values ("1.70, 1.72, 1.80, 1.91, 2.05", \
                "2.12, 2.14, 2.22, 2.32, 2.50", \
                "3.09, 3.11, 3.16, 3.24, 3.37", \
                "4.63, 4.64, 4.67, 4.73, 4.84", \
                "7.04, 7.05, 7.07, 7.11, 7.19");
        }
        fall_transition (delay_5x5) {
        values ("1.71, 1.74, 1.79, 1.90, 2.09", \
                "2.13, 2.15, 2.22, 2.32, 2.51", \
                "3.06, 3.08, 3.12, 3.22, 3.37", \
                "4.59, 4.60, 4.63, 4.70, 4.82", \
                "6.99, 6.99, 7.03, 7.07, 7.15");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5749.7;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "1";
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "0";
    }
  }
  cell (ecl_tiebias) {
    area : 48.3840;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 1556.8;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
  }
  cell (ecl_tsdff) {
    area : 2217.6000;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 17319.2;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pg_pin (VBIAS) {
      voltage_name : VBIAS;
      pg_type : internal_power;
    }
    ff (IQ, IQN) {
      clocked_on : "!CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.67;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("2.73");
        }
        fall_constraint (scalar) {
          values ("2.15");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-1.95");
        }
        fall_constraint (scalar) {
          values ("-1.95");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.67;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 16.80;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 16.80;
    }
    pin (Q) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("4.21, 4.41, 5.03, 5.89, 7.25", \
                "4.45, 4.66, 5.27, 6.09, 7.38", \
                "4.73, 4.94, 5.59, 6.44, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.14", \
                "5.04, 5.33, 6.17, 7.21, 8.67");
        }
        cell_fall (delay_5x5) {
        values ("4.10, 4.30, 4.91, 5.76, 7.13", \
                "4.35, 4.56, 5.16, 5.97, 7.26", \
                "4.63, 4.84, 5.49, 6.34, 7.62", \
                "4.82, 5.07, 5.78, 6.70, 8.04", \
                "4.93, 5.23, 6.07, 7.12, 8.58");
        }
        rise_transition (delay_5x5) {
        values ("4.32, 4.73, 6.07, 8.03, 10.98", \
                "4.31, 4.65, 5.82, 7.63, 10.48", \
                "4.49, 4.80, 5.78, 7.22, 9.85", \
                "4.98, 5.30, 6.28, 7.68, 9.88", \
                "5.96, 6.28, 7.25, 8.62, 10.84");
        }
        fall_transition (delay_5x5) {
        values ("4.20, 4.63, 6.02, 7.99, 11.04", \
                "4.28, 4.63, 5.87, 7.77, 10.79", \
                "4.66, 4.98, 6.00, 7.57, 10.46", \
                "5.11, 5.43, 6.47, 7.93, 10.28", \
                "5.87, 6.20, 7.17, 8.53, 10.71");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("4.10, 4.30, 4.91, 5.76, 7.13", \
                "4.35, 4.56, 5.16, 5.97, 7.26", \
                "4.63, 4.84, 5.49, 6.34, 7.62", \
                "4.82, 5.07, 5.78, 6.70, 8.04", \
                "4.93, 5.23, 6.07, 7.12, 8.58");
        }
        cell_fall (delay_5x5) {
        values ("4.21, 4.41, 5.03, 5.89, 7.25", \
                "4.45, 4.66, 5.27, 6.09, 7.38", \
                "4.73, 4.94, 5.59, 6.44, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.14", \
                "5.04, 5.33, 6.17, 7.21, 8.67");
        }
        rise_transition (delay_5x5) {
        values ("4.20, 4.63, 6.02, 7.99, 11.04", \
                "4.28, 4.63, 5.87, 7.77, 10.79", \
                "4.66, 4.98, 6.00, 7.57, 10.46", \
                "5.11, 5.43, 6.47, 7.93, 10.28", \
                "5.87, 6.20, 7.17, 8.53, 10.71");
        }
        fall_transition (delay_5x5) {
        values ("4.32, 4.73, 6.07, 8.03, 10.98", \
                "4.31, 4.65, 5.82, 7.63, 10.48", \
                "4.49, 4.80, 5.78, 7.22, 9.85", \
                "4.98, 5.30, 6.28, 7.68, 9.88", \
                "5.96, 6.28, 7.25, 8.62, 10.84");
        }
      }
    }
  }
}
