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
      capacitance : 5.07;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.07;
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
        values ("0.34, 0.44, 0.78, 1.29, 2.05", \
                "0.34, 0.44, 0.75, 1.21, 1.98", \
                "0.36, 0.45, 0.75, 1.16, 1.83", \
                "0.37, 0.47, 0.76, 1.15, 1.77", \
                "0.40, 0.50, 0.79, 1.17, 1.77");
        }
        cell_fall (delay_5x5) {
        values ("0.31, 0.41, 0.75, 1.27, 2.03", \
                "0.31, 0.41, 0.71, 1.17, 1.95", \
                "0.30, 0.39, 0.69, 1.10, 1.77", \
                "0.28, 0.37, 0.67, 1.06, 1.67", \
                "0.25, 0.35, 0.64, 1.03, 1.62");
        }
        rise_transition (delay_5x5) {
        values ("3.97, 3.98, 4.08, 4.47, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
                "24.99, 24.98, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.97, 3.98, 4.08, 4.48, 5.78", \
                "6.00, 5.99, 6.02, 6.20, 6.86", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.04, 16.12", \
                "24.99, 24.99, 24.99, 25.00, 25.03");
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
        values ("0.31, 0.41, 0.75, 1.27, 2.03", \
                "0.31, 0.41, 0.71, 1.17, 1.95", \
                "0.30, 0.39, 0.69, 1.10, 1.77", \
                "0.28, 0.37, 0.67, 1.06, 1.67", \
                "0.25, 0.35, 0.64, 1.03, 1.62");
        }
        cell_fall (delay_5x5) {
        values ("0.34, 0.44, 0.78, 1.29, 2.05", \
                "0.34, 0.44, 0.75, 1.21, 1.98", \
                "0.36, 0.45, 0.75, 1.16, 1.83", \
                "0.37, 0.47, 0.76, 1.15, 1.77", \
                "0.40, 0.50, 0.79, 1.17, 1.77");
        }
        rise_transition (delay_5x5) {
        values ("3.97, 3.98, 4.08, 4.48, 5.78", \
                "6.00, 5.99, 6.02, 6.20, 6.86", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.04, 16.12", \
                "24.99, 24.99, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.97, 3.98, 4.08, 4.47, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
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
      capacitance : 6.73;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.73;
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
        values ("1.56, 1.79, 2.45, 3.31, 4.64", \
                "1.72, 1.96, 2.65, 3.55, 4.91", \
                "1.94, 2.21, 2.96, 3.89, 5.30", \
                "2.16, 2.47, 3.30, 4.31, 5.75", \
                "2.41, 2.74, 3.67, 4.79, 6.33");
        }
        cell_fall (delay_5x5) {
        values ("1.39, 1.62, 2.28, 3.13, 4.44", \
                "1.46, 1.70, 2.39, 3.28, 4.64", \
                "1.50, 1.77, 2.52, 3.45, 4.85", \
                "1.45, 1.76, 2.59, 3.60, 5.03", \
                "1.31, 1.64, 2.57, 3.68, 5.21");
        }
        rise_transition (delay_5x5) {
        values ("2.28, 2.54, 3.44, 5.42, 8.46", \
                "2.78, 3.07, 4.00, 5.58, 8.57", \
                "3.78, 4.06, 5.02, 6.48, 8.96", \
                "5.38, 5.62, 6.49, 7.90, 10.23", \
                "7.89, 8.08, 8.81, 10.05, 12.26");
        }
        fall_transition (delay_5x5) {
        values ("2.27, 2.49, 3.43, 5.42, 8.48", \
                "2.79, 3.03, 4.02, 5.57, 8.57", \
                "3.79, 4.06, 5.03, 6.52, 8.96", \
                "5.40, 5.62, 6.50, 7.95, 10.31", \
                "7.92, 8.10, 8.83, 10.09, 12.35");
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
        values ("1.39, 1.62, 2.28, 3.13, 4.44", \
                "1.46, 1.70, 2.39, 3.28, 4.64", \
                "1.50, 1.77, 2.52, 3.45, 4.85", \
                "1.45, 1.76, 2.59, 3.60, 5.03", \
                "1.31, 1.64, 2.57, 3.68, 5.21");
        }
        cell_fall (delay_5x5) {
        values ("1.56, 1.79, 2.45, 3.31, 4.64", \
                "1.72, 1.96, 2.65, 3.55, 4.91", \
                "1.94, 2.21, 2.96, 3.89, 5.30", \
                "2.16, 2.47, 3.30, 4.31, 5.75", \
                "2.41, 2.74, 3.67, 4.79, 6.33");
        }
        rise_transition (delay_5x5) {
        values ("2.27, 2.49, 3.43, 5.42, 8.48", \
                "2.79, 3.03, 4.02, 5.57, 8.57", \
                "3.79, 4.06, 5.03, 6.52, 8.96", \
                "5.40, 5.62, 6.50, 7.95, 10.31", \
                "7.92, 8.10, 8.83, 10.09, 12.35");
        }
        fall_transition (delay_5x5) {
        values ("2.28, 2.54, 3.44, 5.42, 8.46", \
                "2.78, 3.07, 4.00, 5.58, 8.57", \
                "3.78, 4.06, 5.02, 6.48, 8.96", \
                "5.38, 5.62, 6.49, 7.90, 10.23", \
                "7.89, 8.08, 8.81, 10.05, 12.26");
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
        values ("5.05, 5.27, 5.94, 6.89, 8.35", \
                "5.27, 5.48, 6.10, 6.97, 8.37", \
                "5.60, 5.82, 6.45, 7.31, 8.62", \
                "5.91, 6.15, 6.84, 7.74, 9.09", \
                "6.24, 6.52, 7.30, 8.30, 9.74");
        }
        cell_fall (delay_5x5) {
        values ("4.99, 5.21, 5.89, 6.85, 8.32", \
                "5.21, 5.41, 6.04, 6.92, 8.34", \
                "5.53, 5.75, 6.39, 7.26, 8.58", \
                "5.84, 6.07, 6.77, 7.68, 9.04", \
                "6.16, 6.43, 7.23, 8.23, 9.68");
        }
        rise_transition (delay_5x5) {
        values ("5.87, 6.34, 7.76, 9.69, 12.67", \
                "5.66, 6.10, 7.49, 9.43, 12.41", \
                "5.72, 6.07, 7.23, 9.09, 12.06", \
                "6.26, 6.60, 7.65, 9.15, 11.64", \
                "7.20, 7.52, 8.50, 9.89, 12.10");
        }
        fall_transition (delay_5x5) {
        values ("6.01, 6.50, 8.02, 10.03, 12.92", \
                "5.65, 6.10, 7.57, 9.52, 12.36", \
                "5.50, 5.87, 7.07, 8.95, 11.78", \
                "6.09, 6.43, 7.52, 9.03, 11.40", \
                "7.12, 7.44, 8.48, 9.92, 12.19");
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
                "5.53, 5.75, 6.39, 7.26, 8.58", \
                "5.84, 6.07, 6.77, 7.68, 9.04", \
                "6.16, 6.43, 7.23, 8.23, 9.68");
        }
        cell_fall (delay_5x5) {
        values ("5.05, 5.27, 5.94, 6.89, 8.35", \
                "5.27, 5.48, 6.10, 6.97, 8.37", \
                "5.60, 5.82, 6.45, 7.31, 8.62", \
                "5.91, 6.15, 6.84, 7.74, 9.09", \
                "6.24, 6.52, 7.30, 8.30, 9.74");
        }
        rise_transition (delay_5x5) {
        values ("6.01, 6.50, 8.02, 10.03, 12.92", \
                "5.65, 6.10, 7.57, 9.52, 12.36", \
                "5.50, 5.87, 7.07, 8.95, 11.78", \
                "6.09, 6.43, 7.52, 9.03, 11.40", \
                "7.12, 7.44, 8.48, 9.92, 12.19");
        }
        fall_transition (delay_5x5) {
        values ("5.87, 6.34, 7.76, 9.69, 12.67", \
                "5.66, 6.10, 7.49, 9.43, 12.41", \
                "5.72, 6.07, 7.23, 9.09, 12.06", \
                "6.26, 6.60, 7.65, 9.15, 11.64", \
                "7.20, 7.52, 8.50, 9.89, 12.10");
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
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("12.64, 12.85, 13.50, 14.39, 15.78", \
                "12.78, 12.99, 13.63, 14.52, 15.90", \
                "13.03, 13.24, 13.88, 14.75, 16.11", \
                "13.27, 13.48, 14.11, 14.98, 16.34", \
                "13.48, 13.70, 14.34, 15.22, 16.56");
        }
        cell_fall (delay_5x5) {
        values ("12.54, 12.76, 13.41, 14.31, 15.71", \
                "12.68, 12.90, 13.55, 14.44, 15.83", \
                "12.94, 13.15, 13.80, 14.68, 16.05", \
                "13.17, 13.38, 14.04, 14.92, 16.28", \
                "13.38, 13.60, 14.25, 15.13, 16.51");
        }
        rise_transition (delay_5x5) {
        values ("6.40, 6.86, 8.27, 10.18, 12.83", \
                "6.34, 6.80, 8.22, 10.13, 12.79", \
                "6.22, 6.67, 8.08, 10.01, 12.68", \
                "6.32, 6.76, 7.98, 9.86, 12.54", \
                "6.35, 6.79, 8.18, 10.15, 12.49");
        }
        fall_transition (delay_5x5) {
        values ("6.31, 6.78, 8.24, 10.25, 13.28", \
                "6.25, 6.72, 8.18, 10.19, 13.27", \
                "6.18, 6.65, 8.11, 10.14, 13.21", \
                "6.07, 6.50, 8.07, 10.08, 13.17", \
                "6.12, 6.56, 7.93, 9.80, 13.11");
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
        values ("12.54, 12.76, 13.41, 14.31, 15.71", \
                "12.68, 12.90, 13.55, 14.44, 15.83", \
                "12.94, 13.15, 13.80, 14.68, 16.05", \
                "13.17, 13.38, 14.04, 14.92, 16.28", \
                "13.38, 13.60, 14.25, 15.13, 16.51");
        }
        cell_fall (delay_5x5) {
        values ("12.64, 12.85, 13.50, 14.39, 15.78", \
                "12.78, 12.99, 13.63, 14.52, 15.90", \
                "13.03, 13.24, 13.88, 14.75, 16.11", \
                "13.27, 13.48, 14.11, 14.98, 16.34", \
                "13.48, 13.70, 14.34, 15.22, 16.56");
        }
        rise_transition (delay_5x5) {
        values ("6.31, 6.78, 8.24, 10.25, 13.28", \
                "6.25, 6.72, 8.18, 10.19, 13.27", \
                "6.18, 6.65, 8.11, 10.14, 13.21", \
                "6.07, 6.50, 8.07, 10.08, 13.17", \
                "6.12, 6.56, 7.93, 9.80, 13.11");
        }
        fall_transition (delay_5x5) {
        values ("6.40, 6.86, 8.27, 10.18, 12.83", \
                "6.34, 6.80, 8.22, 10.13, 12.79", \
                "6.22, 6.67, 8.08, 10.01, 12.68", \
                "6.32, 6.76, 7.98, 9.86, 12.54", \
                "6.35, 6.79, 8.18, 10.15, 12.49");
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
                "3.81, 4.04, 4.71, 5.61, 6.98", \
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
        values ("4.25, 4.79, 6.33, 8.40, 11.54", \
                "4.22, 4.64, 6.16, 8.26, 11.41", \
                "4.68, 5.06, 6.26, 8.03, 11.21", \
                "5.28, 5.66, 6.85, 8.53, 11.16", \
                "6.31, 6.69, 7.86, 9.48, 12.03");
        }
        fall_transition (delay_5x5) {
        values ("4.18, 4.73, 6.29, 8.38, 11.53", \
                "4.18, 4.59, 6.11, 8.23, 11.40", \
                "4.66, 5.03, 6.23, 8.00, 11.20", \
                "5.27, 5.65, 6.84, 8.52, 11.15", \
                "6.33, 6.71, 7.87, 9.48, 12.03");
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
        values ("2.57, 2.77, 3.38, 4.24, 5.77", \
                "2.75, 2.97, 3.60, 4.46, 5.78", \
                "2.98, 3.20, 3.85, 4.72, 6.06", \
                "3.16, 3.40, 4.10, 5.00, 6.34", \
                "3.23, 3.50, 4.29, 5.28, 6.68");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.82, 6.37, 8.44, 11.54", \
                "4.34, 4.76, 6.34, 8.41, 11.50", \
                "5.11, 5.47, 6.60, 8.42, 11.51", \
                "6.32, 6.63, 7.66, 9.19, 11.69", \
                "8.34, 8.58, 9.42, 10.74, 12.94");
        }
        fall_transition (delay_5x5) {
        values ("4.12, 4.71, 6.32, 8.43, 11.55", \
                "4.33, 4.70, 6.25, 8.38, 11.50", \
                "5.10, 5.45, 6.60, 8.33, 11.44", \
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
                "3.81, 4.04, 4.71, 5.61, 6.98", \
                "3.62, 3.88, 4.63, 5.59, 7.00", \
                "3.18, 3.49, 4.38, 5.46, 6.96");
        }
        rise_transition (delay_5x5) {
        values ("4.18, 4.73, 6.29, 8.38, 11.53", \
                "4.18, 4.59, 6.11, 8.23, 11.40", \
                "4.66, 5.03, 6.23, 8.00, 11.20", \
                "5.27, 5.65, 6.84, 8.52, 11.15", \
                "6.33, 6.71, 7.87, 9.48, 12.03");
        }
        fall_transition (delay_5x5) {
        values ("4.25, 4.79, 6.33, 8.40, 11.54", \
                "4.22, 4.64, 6.16, 8.26, 11.41", \
                "4.68, 5.06, 6.26, 8.03, 11.21", \
                "5.28, 5.66, 6.85, 8.53, 11.16", \
                "6.31, 6.69, 7.86, 9.48, 12.03");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.57, 2.77, 3.38, 4.24, 5.77", \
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
        values ("4.12, 4.71, 6.32, 8.43, 11.55", \
                "4.33, 4.70, 6.25, 8.38, 11.50", \
                "5.10, 5.45, 6.60, 8.33, 11.44", \
                "6.28, 6.59, 7.60, 9.12, 11.56", \
                "8.26, 8.50, 9.32, 10.59, 12.75");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.82, 6.37, 8.44, 11.54", \
                "4.34, 4.76, 6.34, 8.41, 11.50", \
                "5.11, 5.47, 6.60, 8.42, 11.51", \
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
        values ("3.66, 3.86, 4.47, 5.39, 6.91", \
                "3.75, 3.97, 4.60, 5.46, 6.83", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.54, 3.80, 4.56, 5.52, 6.93", \
                "3.06, 3.38, 4.28, 5.37, 6.88");
        }
        cell_fall (delay_5x5) {
        values ("3.59, 3.79, 4.41, 5.31, 6.82", \
                "3.69, 3.90, 4.53, 5.39, 6.75", \
                "3.68, 3.90, 4.59, 5.48, 6.85", \
                "3.47, 3.73, 4.49, 5.46, 6.87", \
                "3.01, 3.33, 4.23, 5.32, 6.83");
        }
        rise_transition (delay_5x5) {
        values ("4.14, 4.68, 6.23, 8.30, 11.45", \
                "4.10, 4.52, 6.05, 8.15, 11.31", \
                "4.57, 4.95, 6.15, 7.91, 11.11", \
                "5.19, 5.56, 6.75, 8.43, 11.06", \
                "6.20, 6.59, 7.76, 9.37, 11.93");
        }
        fall_transition (delay_5x5) {
        values ("4.05, 4.61, 6.17, 8.26, 11.41", \
                "4.08, 4.49, 5.98, 8.10, 11.28", \
                "4.56, 4.93, 6.12, 7.87, 11.07", \
                "5.18, 5.55, 6.73, 8.40, 11.03", \
                "6.21, 6.59, 7.75, 9.36, 11.91");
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
                "4.28, 4.69, 6.24, 8.31, 11.40", \
                "5.05, 5.40, 6.53, 8.33, 11.41", \
                "6.26, 6.57, 7.59, 9.12, 11.60", \
                "8.29, 8.53, 9.37, 10.67, 12.87");
        }
        fall_transition (delay_5x5) {
        values ("4.04, 4.61, 6.22, 8.32, 11.43", \
                "4.28, 4.65, 6.15, 8.28, 11.39", \
                "5.05, 5.39, 6.54, 8.24, 11.33", \
                "6.22, 6.53, 7.53, 9.04, 11.49", \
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
                "3.68, 3.90, 4.59, 5.48, 6.85", \
                "3.47, 3.73, 4.49, 5.46, 6.87", \
                "3.01, 3.33, 4.23, 5.32, 6.83");
        }
        cell_fall (delay_5x5) {
        values ("3.66, 3.86, 4.47, 5.39, 6.91", \
                "3.75, 3.97, 4.60, 5.46, 6.83", \
                "3.75, 3.98, 4.66, 5.56, 6.92", \
                "3.54, 3.80, 4.56, 5.52, 6.93", \
                "3.06, 3.38, 4.28, 5.37, 6.88");
        }
        rise_transition (delay_5x5) {
        values ("4.05, 4.61, 6.17, 8.26, 11.41", \
                "4.08, 4.49, 5.98, 8.10, 11.28", \
                "4.56, 4.93, 6.12, 7.87, 11.07", \
                "5.18, 5.55, 6.73, 8.40, 11.03", \
                "6.21, 6.59, 7.75, 9.36, 11.91");
        }
        fall_transition (delay_5x5) {
        values ("4.14, 4.68, 6.23, 8.30, 11.45", \
                "4.10, 4.52, 6.05, 8.15, 11.31", \
                "4.57, 4.95, 6.15, 7.91, 11.11", \
                "5.19, 5.56, 6.75, 8.43, 11.06", \
                "6.20, 6.59, 7.76, 9.37, 11.93");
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
                "4.28, 4.65, 6.15, 8.28, 11.39", \
                "5.05, 5.39, 6.54, 8.24, 11.33", \
                "6.22, 6.53, 7.53, 9.04, 11.49", \
                "8.20, 8.44, 9.25, 10.51, 12.66");
        }
        fall_transition (delay_5x5) {
        values ("4.17, 4.72, 6.28, 8.34, 11.44", \
                "4.28, 4.69, 6.24, 8.31, 11.40", \
                "5.05, 5.40, 6.53, 8.33, 11.41", \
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
        values ("4.11, 4.32, 4.93, 5.81, 7.25", \
                "4.34, 4.55, 5.15, 5.98, 7.30", \
                "4.58, 4.80, 5.44, 6.30, 7.61", \
                "4.71, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.95, 8.46");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.35, 4.97, 5.86, 7.31", \
                "4.39, 4.59, 5.19, 6.02, 7.35", \
                "4.63, 4.85, 5.49, 6.35, 7.66", \
                "4.76, 5.01, 5.73, 6.66, 8.03", \
                "4.77, 5.07, 5.94, 7.01, 8.51");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.67, 6.05, 7.99, 11.12", \
                "4.30, 4.66, 5.90, 7.83, 10.95", \
                "4.71, 5.03, 6.08, 7.71, 10.82", \
                "5.34, 5.69, 6.78, 8.35, 10.96", \
                "6.27, 6.65, 7.77, 9.38, 11.92");
        }
        fall_transition (delay_5x5) {
        values ("4.22, 4.69, 6.12, 8.09, 11.04", \
                "4.16, 4.53, 5.76, 7.64, 10.53", \
                "4.39, 4.71, 5.69, 7.21, 9.99", \
                "5.03, 5.36, 6.36, 7.80, 10.09", \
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
        values ("4.15, 4.35, 4.97, 5.86, 7.31", \
                "4.39, 4.59, 5.19, 6.02, 7.35", \
                "4.63, 4.85, 5.49, 6.35, 7.66", \
                "4.76, 5.01, 5.73, 6.66, 8.03", \
                "4.77, 5.07, 5.94, 7.01, 8.51");
        }
        cell_fall (delay_5x5) {
        values ("4.11, 4.32, 4.93, 5.81, 7.25", \
                "4.34, 4.55, 5.15, 5.98, 7.30", \
                "4.58, 4.80, 5.44, 6.30, 7.61", \
                "4.71, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.95, 8.46");
        }
        rise_transition (delay_5x5) {
        values ("4.22, 4.69, 6.12, 8.09, 11.04", \
                "4.16, 4.53, 5.76, 7.64, 10.53", \
                "4.39, 4.71, 5.69, 7.21, 9.99", \
                "5.03, 5.36, 6.36, 7.80, 10.09", \
                "6.08, 6.44, 7.49, 8.94, 11.25");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.67, 6.05, 7.99, 11.12", \
                "4.30, 4.66, 5.90, 7.83, 10.95", \
                "4.71, 5.03, 6.08, 7.71, 10.82", \
                "5.34, 5.69, 6.78, 8.35, 10.96", \
                "6.27, 6.65, 7.77, 9.38, 11.92");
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
      capacitance : 7.78;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.78;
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
                "1.21, 1.26, 1.37, 1.52, 1.73", \
                "1.39, 1.44, 1.57, 1.74, 1.97", \
                "1.62, 1.66, 1.80, 1.98, 2.24", \
                "1.93, 1.98, 2.12, 2.31, 2.58");
        }
        cell_fall (delay_5x5) {
        values ("0.82, 0.85, 0.96, 1.10, 1.29", \
                "0.81, 0.85, 0.96, 1.11, 1.32", \
                "0.72, 0.76, 0.90, 1.06, 1.30", \
                "0.54, 0.59, 0.73, 0.91, 1.17", \
                "0.26, 0.30, 0.45, 0.63, 0.91");
        }
        rise_transition (delay_5x5) {
        values ("1.70, 1.73, 1.78, 1.89, 2.09", \
                "2.13, 2.14, 2.21, 2.32, 2.50", \
                "3.06, 3.07, 3.12, 3.22, 3.37", \
                "4.59, 4.60, 4.63, 4.70, 4.82", \
                "6.99, 7.00, 7.03, 7.07, 7.15");
        }
        fall_transition (delay_5x5) {
        values ("1.70, 1.72, 1.80, 1.91, 2.05", \
                "2.12, 2.14, 2.22, 2.32, 2.50", \
                "3.09, 3.11, 3.15, 3.23, 3.37", \
                "4.62, 4.63, 4.67, 4.72, 4.84", \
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
                "0.81, 0.85, 0.96, 1.11, 1.32", \
                "0.72, 0.76, 0.90, 1.06, 1.30", \
                "0.54, 0.59, 0.73, 0.91, 1.17", \
                "0.26, 0.30, 0.45, 0.63, 0.91");
        }
        cell_fall (delay_5x5) {
        values ("1.08, 1.12, 1.23, 1.37, 1.56", \
                "1.21, 1.26, 1.37, 1.52, 1.73", \
                "1.39, 1.44, 1.57, 1.74, 1.97", \
                "1.62, 1.66, 1.80, 1.98, 2.24", \
                "1.93, 1.98, 2.12, 2.31, 2.58");
        }
        rise_transition (delay_5x5) {
        values ("1.70, 1.72, 1.80, 1.91, 2.05", \
                "2.12, 2.14, 2.22, 2.32, 2.50", \
                "3.09, 3.11, 3.15, 3.23, 3.37", \
                "4.62, 4.63, 4.67, 4.72, 4.84", \
                "7.04, 7.05, 7.07, 7.11, 7.19");
        }
        fall_transition (delay_5x5) {
        values ("1.70, 1.73, 1.78, 1.89, 2.09", \
                "2.13, 2.14, 2.21, 2.32, 2.50", \
                "3.06, 3.07, 3.12, 3.22, 3.37", \
                "4.59, 4.60, 4.63, 4.70, 4.82", \
                "6.99, 7.00, 7.03, 7.07, 7.15");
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
        values ("4.21, 4.41, 5.03, 5.88, 7.25", \
                "4.45, 4.66, 5.27, 6.09, 7.38", \
                "4.73, 4.94, 5.59, 6.44, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.14", \
                "5.04, 5.33, 6.17, 7.21, 8.67");
        }
        cell_fall (delay_5x5) {
        values ("4.10, 4.30, 4.91, 5.76, 7.13", \
                "4.35, 4.56, 5.16, 5.97, 7.26", \
                "4.62, 4.84, 5.48, 6.34, 7.62", \
                "4.82, 5.07, 5.78, 6.70, 8.04", \
                "4.93, 5.23, 6.07, 7.12, 8.58");
        }
        rise_transition (delay_5x5) {
        values ("4.32, 4.73, 6.07, 8.03, 10.99", \
                "4.31, 4.64, 5.81, 7.63, 10.48", \
                "4.49, 4.79, 5.78, 7.22, 9.85", \
                "4.98, 5.30, 6.28, 7.68, 9.88", \
                "5.96, 6.28, 7.25, 8.62, 10.84");
        }
        fall_transition (delay_5x5) {
        values ("4.20, 4.63, 6.02, 7.99, 11.04", \
                "4.28, 4.63, 5.87, 7.77, 10.79", \
                "4.65, 4.98, 6.00, 7.57, 10.46", \
                "5.11, 5.43, 6.46, 7.93, 10.28", \
                "5.87, 6.20, 7.17, 8.54, 10.72");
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
                "4.62, 4.84, 5.48, 6.34, 7.62", \
                "4.82, 5.07, 5.78, 6.70, 8.04", \
                "4.93, 5.23, 6.07, 7.12, 8.58");
        }
        cell_fall (delay_5x5) {
        values ("4.21, 4.41, 5.03, 5.88, 7.25", \
                "4.45, 4.66, 5.27, 6.09, 7.38", \
                "4.73, 4.94, 5.59, 6.44, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.14", \
                "5.04, 5.33, 6.17, 7.21, 8.67");
        }
        rise_transition (delay_5x5) {
        values ("4.20, 4.63, 6.02, 7.99, 11.04", \
                "4.28, 4.63, 5.87, 7.77, 10.79", \
                "4.65, 4.98, 6.00, 7.57, 10.46", \
                "5.11, 5.43, 6.46, 7.93, 10.28", \
                "5.87, 6.20, 7.17, 8.54, 10.72");
        }
        fall_transition (delay_5x5) {
        values ("4.32, 4.73, 6.07, 8.03, 10.99", \
                "4.31, 4.64, 5.81, 7.63, 10.48", \
                "4.49, 4.79, 5.78, 7.22, 9.85", \
                "4.98, 5.30, 6.28, 7.68, 9.88", \
                "5.96, 6.28, 7.25, 8.62, 10.84");
        }
      }
    }
  }
}
