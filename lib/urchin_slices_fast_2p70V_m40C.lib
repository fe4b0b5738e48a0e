/* urchin-slices: ECL/CML cells for IHP SG13G2, fast corner (hbt_bcs, res_bcs), -40 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.536..-1.536 V over the cells.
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
    cell_leakage_power : 5699.7;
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
                "2.70, 2.97, 3.87, 5.40, 8.44", \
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
                "2.70, 2.97, 3.87, 5.40, 8.44", \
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
    cell_leakage_power : 11689.7;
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
        values ("5.05, 5.27, 5.95, 6.90, 8.37", \
                "5.28, 5.48, 6.11, 6.98, 8.39", \
                "5.61, 5.82, 6.46, 7.32, 8.63", \
                "5.92, 6.15, 6.84, 7.75, 9.10", \
                "6.25, 6.52, 7.31, 8.31, 9.75");
        }
        cell_fall (delay_5x5) {
        values ("4.99, 5.21, 5.90, 6.86, 8.33", \
                "5.21, 5.42, 6.05, 6.93, 8.35", \
                "5.53, 5.75, 6.40, 7.27, 8.59", \
                "5.84, 6.08, 6.78, 7.69, 9.05", \
                "6.16, 6.44, 7.24, 8.24, 9.69");
        }
        rise_transition (delay_5x5) {
        values ("5.89, 6.36, 7.77, 9.71, 12.68", \
                "5.69, 6.12, 7.51, 9.44, 12.42", \
                "5.74, 6.09, 7.26, 9.11, 12.07", \
                "6.27, 6.62, 7.67, 9.16, 11.65", \
                "7.22, 7.55, 8.52, 9.90, 12.11");
        }
        fall_transition (delay_5x5) {
        values ("6.03, 6.52, 8.04, 10.04, 12.92", \
                "5.67, 6.13, 7.60, 9.54, 12.36", \
                "5.53, 5.89, 7.10, 8.97, 11.79", \
                "6.11, 6.45, 7.54, 9.05, 11.42", \
                "7.14, 7.47, 8.50, 9.94, 12.20");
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
        values ("4.99, 5.21, 5.90, 6.86, 8.33", \
                "5.21, 5.42, 6.05, 6.93, 8.35", \
                "5.53, 5.75, 6.40, 7.27, 8.59", \
                "5.84, 6.08, 6.78, 7.69, 9.05", \
                "6.16, 6.44, 7.24, 8.24, 9.69");
        }
        cell_fall (delay_5x5) {
        values ("5.05, 5.27, 5.95, 6.90, 8.37", \
                "5.28, 5.48, 6.11, 6.98, 8.39", \
                "5.61, 5.82, 6.46, 7.32, 8.63", \
                "5.92, 6.15, 6.84, 7.75, 9.10", \
                "6.25, 6.52, 7.31, 8.31, 9.75");
        }
        rise_transition (delay_5x5) {
        values ("6.03, 6.52, 8.04, 10.04, 12.92", \
                "5.67, 6.13, 7.60, 9.54, 12.36", \
                "5.53, 5.89, 7.10, 8.97, 11.79", \
                "6.11, 6.45, 7.54, 9.05, 11.42", \
                "7.14, 7.47, 8.50, 9.94, 12.20");
        }
        fall_transition (delay_5x5) {
        values ("5.89, 6.36, 7.77, 9.71, 12.68", \
                "5.69, 6.12, 7.51, 9.44, 12.42", \
                "5.74, 6.09, 7.26, 9.11, 12.07", \
                "6.27, 6.62, 7.67, 9.16, 11.65", \
                "7.22, 7.55, 8.52, 9.90, 12.11");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 28317.1;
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
        values ("12.81, 13.02, 13.67, 14.56, 15.95", \
                "12.95, 13.16, 13.80, 14.69, 16.07", \
                "13.20, 13.41, 14.04, 14.92, 16.29", \
                "13.43, 13.65, 14.28, 15.15, 16.51", \
                "13.66, 13.87, 14.51, 15.39, 16.74");
        }
        cell_fall (delay_5x5) {
        values ("12.71, 12.93, 13.58, 14.48, 15.89", \
                "12.85, 13.07, 13.71, 14.61, 16.01", \
                "13.10, 13.32, 13.96, 14.85, 16.23", \
                "13.33, 13.55, 14.21, 15.08, 16.46", \
                "13.55, 13.77, 14.42, 15.30, 16.69");
        }
        rise_transition (delay_5x5) {
        values ("6.52, 6.98, 8.39, 10.29, 12.92", \
                "6.46, 6.92, 8.33, 10.23, 12.87", \
                "6.34, 6.79, 8.20, 10.10, 12.75", \
                "6.42, 6.87, 8.09, 9.95, 12.60", \
                "6.46, 6.90, 8.28, 10.22, 12.54");
        }
        fall_transition (delay_5x5) {
        values ("6.41, 6.88, 8.34, 10.34, 13.35", \
                "6.34, 6.81, 8.27, 10.27, 13.33", \
                "6.28, 6.74, 8.20, 10.21, 13.26", \
                "6.15, 6.59, 8.15, 10.15, 13.22", \
                "6.21, 6.65, 8.00, 9.87, 13.16");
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
        values ("12.71, 12.93, 13.58, 14.48, 15.89", \
                "12.85, 13.07, 13.71, 14.61, 16.01", \
                "13.10, 13.32, 13.96, 14.85, 16.23", \
                "13.33, 13.55, 14.21, 15.08, 16.46", \
                "13.55, 13.77, 14.42, 15.30, 16.69");
        }
        cell_fall (delay_5x5) {
        values ("12.81, 13.02, 13.67, 14.56, 15.95", \
                "12.95, 13.16, 13.80, 14.69, 16.07", \
                "13.20, 13.41, 14.04, 14.92, 16.29", \
                "13.43, 13.65, 14.28, 15.15, 16.51", \
                "13.66, 13.87, 14.51, 15.39, 16.74");
        }
        rise_transition (delay_5x5) {
        values ("6.41, 6.88, 8.34, 10.34, 13.35", \
                "6.34, 6.81, 8.27, 10.27, 13.33", \
                "6.28, 6.74, 8.20, 10.21, 13.26", \
                "6.15, 6.59, 8.15, 10.15, 13.22", \
                "6.21, 6.65, 8.00, 9.87, 13.16");
        }
        fall_transition (delay_5x5) {
        values ("6.52, 6.98, 8.39, 10.29, 12.92", \
                "6.46, 6.92, 8.33, 10.23, 12.87", \
                "6.34, 6.79, 8.20, 10.10, 12.75", \
                "6.42, 6.87, 8.09, 9.95, 12.60", \
                "6.46, 6.90, 8.28, 10.22, 12.54");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5848.5;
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
      capacitance : 2.21;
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
      capacitance : 2.21;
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
        values ("3.70, 3.90, 4.51, 5.43, 6.95", \
                "3.80, 4.01, 4.64, 5.51, 6.88", \
                "3.81, 4.03, 4.71, 5.61, 6.98", \
                "3.61, 3.87, 4.63, 5.59, 6.99", \
                "3.16, 3.48, 4.37, 5.45, 6.95");
        }
        cell_fall (delay_5x5) {
        values ("3.64, 3.84, 4.46, 5.36, 6.88", \
                "3.74, 3.96, 4.59, 5.45, 6.82", \
                "3.75, 3.97, 4.65, 5.55, 6.92", \
                "3.56, 3.82, 4.58, 5.54, 6.94", \
                "3.12, 3.44, 4.33, 5.41, 6.91");
        }
        rise_transition (delay_5x5) {
        values ("4.27, 4.81, 6.35, 8.41, 11.54", \
                "4.24, 4.66, 6.18, 8.27, 11.41", \
                "4.70, 5.08, 6.27, 8.05, 11.22", \
                "5.30, 5.68, 6.87, 8.55, 11.17", \
                "6.33, 6.72, 7.88, 9.50, 12.04");
        }
        fall_transition (delay_5x5) {
        values ("4.20, 4.75, 6.31, 8.39, 11.53", \
                "4.20, 4.61, 6.13, 8.24, 11.40", \
                "4.68, 5.05, 6.25, 8.02, 11.21", \
                "5.29, 5.67, 6.86, 8.54, 11.16", \
                "6.36, 6.73, 7.89, 9.50, 12.05");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.76, 2.96, 3.57, 4.45, 6.00", \
                "3.05, 3.25, 3.88, 4.73, 6.09", \
                "3.45, 3.67, 4.32, 5.19, 6.53", \
                "3.90, 4.14, 4.84, 5.75, 7.09", \
                "4.36, 4.64, 5.43, 6.43, 7.84");
        }
        cell_fall (delay_5x5) {
        values ("2.58, 2.78, 3.39, 4.25, 5.78", \
                "2.76, 2.97, 3.60, 4.46, 5.79", \
                "2.99, 3.21, 3.85, 4.73, 6.07", \
                "3.16, 3.41, 4.11, 5.01, 6.35", \
                "3.23, 3.51, 4.30, 5.28, 6.68");
        }
        rise_transition (delay_5x5) {
        values ("4.28, 4.83, 6.38, 8.44, 11.54", \
                "4.35, 4.78, 6.35, 8.42, 11.50", \
                "5.13, 5.48, 6.61, 8.43, 11.51", \
                "6.34, 6.65, 7.68, 9.21, 11.70", \
                "8.37, 8.62, 9.45, 10.76, 12.97");
        }
        fall_transition (delay_5x5) {
        values ("4.14, 4.73, 6.33, 8.43, 11.55", \
                "4.34, 4.71, 6.26, 8.38, 11.50", \
                "5.12, 5.47, 6.61, 8.33, 11.44", \
                "6.30, 6.61, 7.62, 9.13, 11.57", \
                "8.29, 8.54, 9.36, 10.62, 12.77");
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
        values ("3.64, 3.84, 4.46, 5.36, 6.88", \
                "3.74, 3.96, 4.59, 5.45, 6.82", \
                "3.75, 3.97, 4.65, 5.55, 6.92", \
                "3.56, 3.82, 4.58, 5.54, 6.94", \
                "3.12, 3.44, 4.33, 5.41, 6.91");
        }
        cell_fall (delay_5x5) {
        values ("3.70, 3.90, 4.51, 5.43, 6.95", \
                "3.80, 4.01, 4.64, 5.51, 6.88", \
                "3.81, 4.03, 4.71, 5.61, 6.98", \
                "3.61, 3.87, 4.63, 5.59, 6.99", \
                "3.16, 3.48, 4.37, 5.45, 6.95");
        }
        rise_transition (delay_5x5) {
        values ("4.20, 4.75, 6.31, 8.39, 11.53", \
                "4.20, 4.61, 6.13, 8.24, 11.40", \
                "4.68, 5.05, 6.25, 8.02, 11.21", \
                "5.29, 5.67, 6.86, 8.54, 11.16", \
                "6.36, 6.73, 7.89, 9.50, 12.05");
        }
        fall_transition (delay_5x5) {
        values ("4.27, 4.81, 6.35, 8.41, 11.54", \
                "4.24, 4.66, 6.18, 8.27, 11.41", \
                "4.70, 5.08, 6.27, 8.05, 11.22", \
                "5.30, 5.68, 6.87, 8.55, 11.17", \
                "6.33, 6.72, 7.88, 9.50, 12.04");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.58, 2.78, 3.39, 4.25, 5.78", \
                "2.76, 2.97, 3.60, 4.46, 5.79", \
                "2.99, 3.21, 3.85, 4.73, 6.07", \
                "3.16, 3.41, 4.11, 5.01, 6.35", \
                "3.23, 3.51, 4.30, 5.28, 6.68");
        }
        cell_fall (delay_5x5) {
        values ("2.76, 2.96, 3.57, 4.45, 6.00", \
                "3.05, 3.25, 3.88, 4.73, 6.09", \
                "3.45, 3.67, 4.32, 5.19, 6.53", \
                "3.90, 4.14, 4.84, 5.75, 7.09", \
                "4.36, 4.64, 5.43, 6.43, 7.84");
        }
        rise_transition (delay_5x5) {
        values ("4.14, 4.73, 6.33, 8.43, 11.55", \
                "4.34, 4.71, 6.26, 8.38, 11.50", \
                "5.12, 5.47, 6.61, 8.33, 11.44", \
                "6.30, 6.61, 7.62, 9.13, 11.57", \
                "8.29, 8.54, 9.36, 10.62, 12.77");
        }
        fall_transition (delay_5x5) {
        values ("4.28, 4.83, 6.38, 8.44, 11.54", \
                "4.35, 4.78, 6.35, 8.42, 11.50", \
                "5.13, 5.48, 6.61, 8.43, 11.51", \
                "6.34, 6.65, 7.68, 9.21, 11.70", \
                "8.37, 8.62, 9.45, 10.76, 12.97");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5847.4;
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
                "3.75, 3.97, 4.65, 5.55, 6.92", \
                "3.53, 3.79, 4.55, 5.51, 6.92", \
                "3.04, 3.37, 4.27, 5.36, 6.87");
        }
        cell_fall (delay_5x5) {
        values ("3.59, 3.79, 4.41, 5.31, 6.83", \
                "3.68, 3.90, 4.53, 5.39, 6.75", \
                "3.67, 3.90, 4.58, 5.48, 6.85", \
                "3.45, 3.72, 4.48, 5.45, 6.86", \
                "2.99, 3.31, 4.21, 5.31, 6.82");
        }
        rise_transition (delay_5x5) {
        values ("4.16, 4.70, 6.25, 8.32, 11.45", \
                "4.12, 4.53, 6.07, 8.17, 11.32", \
                "4.59, 4.97, 6.17, 7.93, 11.11", \
                "5.20, 5.58, 6.77, 8.45, 11.07", \
                "6.22, 6.61, 7.78, 9.39, 11.94");
        }
        fall_transition (delay_5x5) {
        values ("4.07, 4.63, 6.18, 8.27, 11.42", \
                "4.09, 4.50, 6.00, 8.12, 11.28", \
                "4.57, 4.95, 6.13, 7.89, 11.07", \
                "5.19, 5.57, 6.75, 8.41, 11.04", \
                "6.23, 6.62, 7.78, 9.38, 11.92");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.74, 2.94, 3.55, 4.44, 5.98", \
                "3.01, 3.22, 3.85, 4.71, 6.07", \
                "3.40, 3.63, 4.28, 5.16, 6.50", \
                "3.84, 4.09, 4.80, 5.71, 7.05", \
                "4.30, 4.58, 5.38, 6.38, 7.79");
        }
        cell_fall (delay_5x5) {
        values ("2.56, 2.76, 3.38, 4.24, 5.76", \
                "2.73, 2.94, 3.57, 4.44, 5.77", \
                "2.94, 3.16, 3.82, 4.69, 6.04", \
                "3.11, 3.35, 4.06, 4.96, 6.30", \
                "3.17, 3.44, 4.24, 5.23, 6.63");
        }
        rise_transition (delay_5x5) {
        values ("4.19, 4.74, 6.29, 8.34, 11.44", \
                "4.29, 4.71, 6.25, 8.32, 11.40", \
                "5.07, 5.42, 6.54, 8.34, 11.41", \
                "6.29, 6.59, 7.61, 9.13, 11.61", \
                "8.32, 8.56, 9.40, 10.70, 12.89");
        }
        fall_transition (delay_5x5) {
        values ("4.06, 4.63, 6.23, 8.32, 11.43", \
                "4.29, 4.66, 6.17, 8.28, 11.39", \
                "5.06, 5.41, 6.55, 8.25, 11.33", \
                "6.24, 6.55, 7.55, 9.06, 11.50", \
                "8.24, 8.48, 9.28, 10.54, 12.69");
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
        values ("3.59, 3.79, 4.41, 5.31, 6.83", \
                "3.68, 3.90, 4.53, 5.39, 6.75", \
                "3.67, 3.90, 4.58, 5.48, 6.85", \
                "3.45, 3.72, 4.48, 5.45, 6.86", \
                "2.99, 3.31, 4.21, 5.31, 6.82");
        }
        cell_fall (delay_5x5) {
        values ("3.66, 3.86, 4.48, 5.39, 6.91", \
                "3.75, 3.97, 4.60, 5.46, 6.83", \
                "3.75, 3.97, 4.65, 5.55, 6.92", \
                "3.53, 3.79, 4.55, 5.51, 6.92", \
                "3.04, 3.37, 4.27, 5.36, 6.87");
        }
        rise_transition (delay_5x5) {
        values ("4.07, 4.63, 6.18, 8.27, 11.42", \
                "4.09, 4.50, 6.00, 8.12, 11.28", \
                "4.57, 4.95, 6.13, 7.89, 11.07", \
                "5.19, 5.57, 6.75, 8.41, 11.04", \
                "6.23, 6.62, 7.78, 9.38, 11.92");
        }
        fall_transition (delay_5x5) {
        values ("4.16, 4.70, 6.25, 8.32, 11.45", \
                "4.12, 4.53, 6.07, 8.17, 11.32", \
                "4.59, 4.97, 6.17, 7.93, 11.11", \
                "5.20, 5.58, 6.77, 8.45, 11.07", \
                "6.22, 6.61, 7.78, 9.39, 11.94");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.56, 2.76, 3.38, 4.24, 5.76", \
                "2.73, 2.94, 3.57, 4.44, 5.77", \
                "2.94, 3.16, 3.82, 4.69, 6.04", \
                "3.11, 3.35, 4.06, 4.96, 6.30", \
                "3.17, 3.44, 4.24, 5.23, 6.63");
        }
        cell_fall (delay_5x5) {
        values ("2.74, 2.94, 3.55, 4.44, 5.98", \
                "3.01, 3.22, 3.85, 4.71, 6.07", \
                "3.40, 3.63, 4.28, 5.16, 6.50", \
                "3.84, 4.09, 4.80, 5.71, 7.05", \
                "4.30, 4.58, 5.38, 6.38, 7.79");
        }
        rise_transition (delay_5x5) {
        values ("4.06, 4.63, 6.23, 8.32, 11.43", \
                "4.29, 4.66, 6.17, 8.28, 11.39", \
                "5.06, 5.41, 6.55, 8.25, 11.33", \
                "6.24, 6.55, 7.55, 9.06, 11.50", \
                "8.24, 8.48, 9.28, 10.54, 12.69");
        }
        fall_transition (delay_5x5) {
        values ("4.19, 4.74, 6.29, 8.34, 11.44", \
                "4.29, 4.71, 6.25, 8.32, 11.40", \
                "5.07, 5.42, 6.54, 8.34, 11.41", \
                "6.29, 6.59, 7.61, 9.13, 11.61", \
                "8.32, 8.56, 9.40, 10.70, 12.89");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 11689.7;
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
      capacitance : 4.30;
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
      capacitance : 4.30;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.24;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.24;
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
        values ("4.11, 4.32, 4.94, 5.82, 7.26", \
                "4.34, 4.55, 5.15, 5.98, 7.31", \
                "4.58, 4.80, 5.45, 6.31, 7.62", \
                "4.71, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.96, 8.46");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.35, 4.97, 5.87, 7.32", \
                "4.38, 4.59, 5.20, 6.03, 7.36", \
                "4.63, 4.85, 5.49, 6.35, 7.67", \
                "4.76, 5.01, 5.73, 6.66, 8.04", \
                "4.76, 5.07, 5.94, 7.01, 8.52");
        }
        rise_transition (delay_5x5) {
        values ("4.27, 4.68, 6.07, 8.00, 11.12", \
                "4.30, 4.67, 5.92, 7.85, 10.96", \
                "4.72, 5.05, 6.09, 7.73, 10.83", \
                "5.36, 5.71, 6.80, 8.36, 10.97", \
                "6.29, 6.67, 7.80, 9.40, 11.93");
        }
        fall_transition (delay_5x5) {
        values ("4.24, 4.70, 6.14, 8.11, 11.06", \
                "4.18, 4.55, 5.78, 7.67, 10.55", \
                "4.40, 4.73, 5.72, 7.24, 10.01", \
                "5.05, 5.38, 6.38, 7.82, 10.11", \
                "6.11, 6.46, 7.51, 8.97, 11.27");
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
        values ("4.15, 4.35, 4.97, 5.87, 7.32", \
                "4.38, 4.59, 5.20, 6.03, 7.36", \
                "4.63, 4.85, 5.49, 6.35, 7.67", \
                "4.76, 5.01, 5.73, 6.66, 8.04", \
                "4.76, 5.07, 5.94, 7.01, 8.52");
        }
        cell_fall (delay_5x5) {
        values ("4.11, 4.32, 4.94, 5.82, 7.26", \
                "4.34, 4.55, 5.15, 5.98, 7.31", \
                "4.58, 4.80, 5.45, 6.31, 7.62", \
                "4.71, 4.96, 5.68, 6.61, 7.98", \
                "4.71, 5.02, 5.88, 6.96, 8.46");
        }
        rise_transition (delay_5x5) {
        values ("4.24, 4.70, 6.14, 8.11, 11.06", \
                "4.18, 4.55, 5.78, 7.67, 10.55", \
                "4.40, 4.73, 5.72, 7.24, 10.01", \
                "5.05, 5.38, 6.38, 7.82, 10.11", \
                "6.11, 6.46, 7.51, 8.97, 11.27");
        }
        fall_transition (delay_5x5) {
        values ("4.27, 4.68, 6.07, 8.00, 11.12", \
                "4.30, 4.67, 5.92, 7.85, 10.96", \
                "4.72, 5.05, 6.09, 7.73, 10.83", \
                "5.36, 5.71, 6.80, 8.36, 10.97", \
                "6.29, 6.67, 7.80, 9.40, 11.93");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 23340.2;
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
      capacitance : 7.82;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.82;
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
        values ("1.08, 1.12, 1.24, 1.37, 1.56", \
                "1.22, 1.26, 1.38, 1.52, 1.74", \
                "1.40, 1.45, 1.58, 1.74, 1.98", \
                "1.62, 1.67, 1.81, 1.99, 2.25", \
                "1.94, 1.99, 2.13, 2.32, 2.59");
        }
        cell_fall (delay_5x5) {
        values ("0.82, 0.86, 0.96, 1.10, 1.30", \
                "0.81, 0.85, 0.97, 1.11, 1.33", \
                "0.72, 0.76, 0.90, 1.06, 1.30", \
                "0.54, 0.59, 0.73, 0.91, 1.17", \
                "0.25, 0.30, 0.44, 0.63, 0.90");
        }
        rise_transition (delay_5x5) {
        values ("1.71, 1.74, 1.79, 1.90, 2.10", \
                "2.14, 2.15, 2.22, 2.32, 2.51", \
                "3.08, 3.09, 3.14, 3.23, 3.39", \
                "4.62, 4.62, 4.66, 4.73, 4.84", \
                "7.03, 7.04, 7.07, 7.11, 7.19");
        }
        fall_transition (delay_5x5) {
        values ("1.70, 1.73, 1.80, 1.91, 2.05", \
                "2.13, 2.15, 2.22, 2.33, 2.51", \
                "3.11, 3.12, 3.17, 3.25, 3.39", \
                "4.65, 4.66, 4.70, 4.75, 4.87", \
                "7.09, 7.09, 7.11, 7.15, 7.23");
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
        values ("0.82, 0.86, 0.96, 1.10, 1.30", \
                "0.81, 0.85, 0.97, 1.11, 1.33", \
                "0.72, 0.76, 0.90, 1.06, 1.30", \
                "0.54, 0.59, 0.73, 0.91, 1.17", \
                "0.25, 0.30, 0.44, 0.63, 0.90");
        }
        cell_fall (delay_5x5) {
        values ("1.08, 1.12, 1.24, 1.37, 1.56", \
                "1.22, 1.26, 1.38, 1.52, 1.74", \
                "1.40, 1.45, 1.58, 1.74, 1.98", \
                "1.62, 1.67, 1.81, 1.99, 2.25", \
                "1.94, 1.99, 2.13, 2.32, 2.59");
        }
        rise_transition (delay_5x5) {
        values ("1.70, 1.73, 1.80, 1.91, 2.05", \
                "2.13, 2.15, 2.22, 2.33, 2.51", \
                "3.11, 3.12, 3.17, 3.25, 3.39", \
                "4.65, 4.66, 4.70, 4.75, 4.87", \
                "7.09, 7.09, 7.11, 7.15, 7.23");
        }
        fall_transition (delay_5x5) {
        values ("1.71, 1.74, 1.79, 1.90, 2.10", \
                "2.14, 2.15, 2.22, 2.32, 2.51", \
                "3.08, 3.09, 3.14, 3.23, 3.39", \
                "4.62, 4.62, 4.66, 4.73, 4.84", \
                "7.03, 7.04, 7.07, 7.11, 7.19");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5818.5;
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
    cell_leakage_power : 17527.9;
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
      capacitance : 16.81;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 16.81;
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
        values ("4.21, 4.41, 5.03, 5.89, 7.26", \
                "4.45, 4.66, 5.27, 6.10, 7.39", \
                "4.73, 4.94, 5.59, 6.45, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.15", \
                "5.03, 5.33, 6.17, 7.22, 8.68");
        }
        cell_fall (delay_5x5) {
        values ("4.10, 4.30, 4.91, 5.76, 7.14", \
                "4.35, 4.56, 5.16, 5.98, 7.27", \
                "4.62, 4.84, 5.49, 6.34, 7.63", \
                "4.82, 5.07, 5.78, 6.70, 8.05", \
                "4.92, 5.22, 6.07, 7.12, 8.59");
        }
        rise_transition (delay_5x5) {
        values ("4.33, 4.75, 6.09, 8.06, 11.00", \
                "4.32, 4.66, 5.84, 7.66, 10.51", \
                "4.51, 4.81, 5.80, 7.25, 9.89", \
                "5.00, 5.32, 6.31, 7.70, 9.91", \
                "5.98, 6.30, 7.28, 8.65, 10.86");
        }
        fall_transition (delay_5x5) {
        values ("4.21, 4.64, 6.04, 8.02, 11.06", \
                "4.29, 4.65, 5.89, 7.80, 10.81", \
                "4.67, 5.00, 6.02, 7.60, 10.49", \
                "5.12, 5.45, 6.48, 7.95, 10.30", \
                "5.89, 6.22, 7.19, 8.55, 10.74");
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
        values ("4.10, 4.30, 4.91, 5.76, 7.14", \
                "4.35, 4.56, 5.16, 5.98, 7.27", \
                "4.62, 4.84, 5.49, 6.34, 7.63", \
                "4.82, 5.07, 5.78, 6.70, 8.05", \
                "4.92, 5.22, 6.07, 7.12, 8.59");
        }
        cell_fall (delay_5x5) {
        values ("4.21, 4.41, 5.03, 5.89, 7.26", \
                "4.45, 4.66, 5.27, 6.10, 7.39", \
                "4.73, 4.94, 5.59, 6.45, 7.74", \
                "4.92, 5.17, 5.88, 6.80, 8.15", \
                "5.03, 5.33, 6.17, 7.22, 8.68");
        }
        rise_transition (delay_5x5) {
        values ("4.21, 4.64, 6.04, 8.02, 11.06", \
                "4.29, 4.65, 5.89, 7.80, 10.81", \
                "4.67, 5.00, 6.02, 7.60, 10.49", \
                "5.12, 5.45, 6.48, 7.95, 10.30", \
                "5.89, 6.22, 7.19, 8.55, 10.74");
        }
        fall_transition (delay_5x5) {
        values ("4.33, 4.75, 6.09, 8.06, 11.00", \
                "4.32, 4.66, 5.84, 7.66, 10.51", \
                "4.51, 4.81, 5.80, 7.25, 9.89", \
                "5.00, 5.32, 6.31, 7.70, 9.91", \
                "5.98, 6.30, 7.28, 8.65, 10.86");
        }
      }
    }
  }
}
