/* urchin-slices: ECL/CML cells for IHP SG13G2, slow corner (hbt_wcs, res_wcs), 125 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.611..-1.607 V over the cells.
   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by
   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the
   difference, transitions 20..80 % of the differential swing. */
library (urchin_slices_slow_2p70V_125C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1uW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 2.70;
  operating_conditions (urchin_slices_slow_2p70V_125C) {
    process : 1;
    temperature : 125;
    voltage : 2.70;
    tree_type : balanced_tree;
  }
  default_operating_conditions : urchin_slices_slow_2p70V_125C;
  voltage_map (GND, 0.0);
  voltage_map (VEE, -2.70);
  voltage_map (VBIAS, -1.61);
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
  cell (ecl_databuf) {
    area : 411.2640;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5179.7;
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
      capacitance : 10.11;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 10.11;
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
        values ("2.48, 2.77, 3.57, 4.54, 6.19", \
                "2.63, 2.94, 3.80, 4.87, 6.41", \
                "2.86, 3.20, 4.15, 5.30, 6.94", \
                "3.07, 3.45, 4.50, 5.78, 7.53", \
                "3.29, 3.69, 4.84, 6.26, 8.19");
        }
        cell_fall (delay_5x5) {
        values ("2.34, 2.64, 3.43, 4.39, 5.99", \
                "2.43, 2.74, 3.60, 4.65, 6.17", \
                "2.52, 2.87, 3.81, 4.96, 6.58", \
                "2.53, 2.91, 3.96, 5.23, 6.98", \
                "2.45, 2.85, 4.00, 5.41, 7.33");
        }
        rise_transition (delay_5x5) {
        values ("2.89, 3.15, 4.34, 6.65, 10.17", \
                "3.81, 4.07, 4.97, 6.93, 10.33", \
                "5.43, 5.66, 6.55, 7.96, 10.92", \
                "7.91, 8.11, 8.88, 10.18, 12.47", \
                "11.77, 11.92, 12.55, 13.63, 15.64");
        }
        fall_transition (delay_5x5) {
        values ("2.81, 3.08, 4.25, 6.57, 10.12", \
                "3.71, 3.97, 4.86, 6.81, 10.25", \
                "5.35, 5.59, 6.46, 7.87, 10.80", \
                "7.85, 8.05, 8.80, 10.10, 12.40", \
                "11.72, 11.88, 12.49, 13.57, 15.58");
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
        values ("2.34, 2.64, 3.43, 4.39, 5.99", \
                "2.43, 2.74, 3.60, 4.65, 6.17", \
                "2.52, 2.87, 3.81, 4.96, 6.58", \
                "2.53, 2.91, 3.96, 5.23, 6.98", \
                "2.45, 2.85, 4.00, 5.41, 7.33");
        }
        cell_fall (delay_5x5) {
        values ("2.48, 2.77, 3.57, 4.54, 6.19", \
                "2.63, 2.94, 3.80, 4.87, 6.41", \
                "2.86, 3.20, 4.15, 5.30, 6.94", \
                "3.07, 3.45, 4.50, 5.78, 7.53", \
                "3.29, 3.69, 4.84, 6.26, 8.19");
        }
        rise_transition (delay_5x5) {
        values ("2.81, 3.08, 4.25, 6.57, 10.12", \
                "3.71, 3.97, 4.86, 6.81, 10.25", \
                "5.35, 5.59, 6.46, 7.87, 10.80", \
                "7.85, 8.05, 8.80, 10.10, 12.40", \
                "11.72, 11.88, 12.49, 13.57, 15.58");
        }
        fall_transition (delay_5x5) {
        values ("2.89, 3.15, 4.34, 6.65, 10.17", \
                "3.81, 4.07, 4.97, 6.93, 10.33", \
                "5.43, 5.66, 6.55, 7.96, 10.92", \
                "7.91, 8.11, 8.88, 10.18, 12.47", \
                "11.77, 11.92, 12.55, 13.63, 15.64");
        }
      }
    }
  }
  cell (ecl_clkbuf) {
    area : 435.4560;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5343.8;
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
      capacitance : 6.41;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.41;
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
        values ("0.55, 0.71, 1.20, 1.82, 2.68", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.76, 2.71", \
                "0.54, 0.69, 1.13, 1.73, 2.66", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        cell_fall (delay_5x5) {
        values ("0.55, 0.71, 1.20, 1.82, 2.67", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.76, 2.71", \
                "0.54, 0.69, 1.14, 1.73, 2.66", \
                "0.54, 0.69, 1.13, 1.73, 2.63");
        }
        rise_transition (delay_5x5) {
        values ("3.95, 3.96, 4.12, 4.64, 6.00", \
                "5.96, 5.96, 6.02, 6.26, 7.09", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.98, 24.99, 24.99, 25.02");
        }
        fall_transition (delay_5x5) {
        values ("3.95, 3.97, 4.12, 4.64, 5.99", \
                "5.96, 5.96, 6.02, 6.27, 7.10", \
                "10.00, 9.99, 10.00, 10.09, 10.43", \
                "16.00, 16.01, 16.01, 16.03, 16.18", \
                "24.98, 24.99, 24.99, 25.00, 25.02");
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
        values ("0.55, 0.71, 1.20, 1.82, 2.67", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.76, 2.71", \
                "0.54, 0.69, 1.14, 1.73, 2.66", \
                "0.54, 0.69, 1.13, 1.73, 2.63");
        }
        cell_fall (delay_5x5) {
        values ("0.55, 0.71, 1.20, 1.82, 2.68", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.76, 2.71", \
                "0.54, 0.69, 1.13, 1.73, 2.66", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        rise_transition (delay_5x5) {
        values ("3.95, 3.97, 4.12, 4.64, 5.99", \
                "5.96, 5.96, 6.02, 6.27, 7.10", \
                "10.00, 9.99, 10.00, 10.09, 10.43", \
                "16.00, 16.01, 16.01, 16.03, 16.18", \
                "24.98, 24.99, 24.99, 25.00, 25.02");
        }
        fall_transition (delay_5x5) {
        values ("3.95, 3.96, 4.12, 4.64, 6.00", \
                "5.96, 5.96, 6.02, 6.26, 7.09", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.98, 24.99, 24.99, 25.02");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 21882.1;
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
      capacitance : 13.45;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 13.45;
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
        values ("1.75, 1.80, 1.93, 2.10, 2.33", \
                "1.88, 1.93, 2.06, 2.24, 2.49", \
                "2.07, 2.12, 2.26, 2.45, 2.72", \
                "2.28, 2.33, 2.48, 2.68, 2.97", \
                "2.56, 2.61, 2.77, 2.97, 3.27");
        }
        cell_fall (delay_5x5) {
        values ("1.53, 1.57, 1.71, 1.87, 2.11", \
                "1.54, 1.59, 1.72, 1.90, 2.15", \
                "1.50, 1.55, 1.69, 1.88, 2.15", \
                "1.37, 1.42, 1.57, 1.77, 2.06", \
                "1.15, 1.20, 1.35, 1.55, 1.86");
        }
        rise_transition (delay_5x5) {
        values ("2.39, 2.41, 2.49, 2.57, 2.68", \
                "3.23, 3.25, 3.30, 3.39, 3.53", \
                "4.83, 4.84, 4.89, 4.96, 5.08", \
                "7.26, 7.27, 7.30, 7.36, 7.46", \
                "10.96, 10.97, 11.00, 11.03, 11.10");
        }
        fall_transition (delay_5x5) {
        values ("2.39, 2.41, 2.45, 2.56, 2.70", \
                "3.22, 3.24, 3.29, 3.37, 3.51", \
                "4.83, 4.84, 4.89, 4.96, 5.08", \
                "7.29, 7.30, 7.33, 7.38, 7.48", \
                "11.01, 11.02, 11.04, 11.08, 11.15");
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
        values ("1.53, 1.57, 1.71, 1.87, 2.11", \
                "1.54, 1.59, 1.72, 1.90, 2.15", \
                "1.50, 1.55, 1.69, 1.88, 2.15", \
                "1.37, 1.42, 1.57, 1.77, 2.06", \
                "1.15, 1.20, 1.35, 1.55, 1.86");
        }
        cell_fall (delay_5x5) {
        values ("1.75, 1.80, 1.93, 2.10, 2.33", \
                "1.88, 1.93, 2.06, 2.24, 2.49", \
                "2.07, 2.12, 2.26, 2.45, 2.72", \
                "2.28, 2.33, 2.48, 2.68, 2.97", \
                "2.56, 2.61, 2.77, 2.97, 3.27");
        }
        rise_transition (delay_5x5) {
        values ("2.39, 2.41, 2.45, 2.56, 2.70", \
                "3.22, 3.24, 3.29, 3.37, 3.51", \
                "4.83, 4.84, 4.89, 4.96, 5.08", \
                "7.29, 7.30, 7.33, 7.38, 7.48", \
                "11.01, 11.02, 11.04, 11.08, 11.15");
        }
        fall_transition (delay_5x5) {
        values ("2.39, 2.41, 2.49, 2.57, 2.68", \
                "3.23, 3.25, 3.30, 3.39, 3.53", \
                "4.83, 4.84, 4.89, 4.96, 5.08", \
                "7.26, 7.27, 7.30, 7.36, 7.46", \
                "10.96, 10.97, 11.00, 11.03, 11.10");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5523.7;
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
      capacitance : 4.91;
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
      capacitance : 4.91;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.52;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.52;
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
        values ("6.34, 6.59, 7.39, 8.51, 10.30", \
                "6.40, 6.65, 7.42, 8.47, 10.19", \
                "6.48, 6.76, 7.57, 8.63, 10.22", \
                "6.31, 6.63, 7.54, 8.70, 10.37", \
                "5.75, 6.13, 7.21, 8.54, 10.40");
        }
        cell_fall (delay_5x5) {
        values ("6.27, 6.52, 7.31, 8.43, 10.21", \
                "6.33, 6.59, 7.34, 8.40, 10.10", \
                "6.41, 6.69, 7.50, 8.55, 10.14", \
                "6.24, 6.56, 7.47, 8.63, 10.31", \
                "5.69, 6.07, 7.15, 8.48, 10.34");
        }
        rise_transition (delay_5x5) {
        values ("6.42, 7.06, 8.91, 11.32, 14.82", \
                "6.28, 6.89, 8.75, 11.17, 14.67", \
                "6.67, 7.11, 8.66, 11.04, 14.54", \
                "7.85, 8.26, 9.57, 11.40, 14.57", \
                "9.63, 10.07, 11.39, 13.17, 15.88");
        }
        fall_transition (delay_5x5) {
        values ("6.35, 6.99, 8.84, 11.25, 14.75", \
                "6.23, 6.83, 8.68, 11.10, 14.60", \
                "6.66, 7.10, 8.62, 10.97, 14.48", \
                "7.84, 8.26, 9.55, 11.37, 14.51", \
                "9.64, 10.07, 11.38, 13.15, 15.86");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.26, 4.51, 5.30, 6.44, 8.29", \
                "4.62, 4.87, 5.60, 6.63, 8.36", \
                "5.12, 5.39, 6.18, 7.22, 8.78", \
                "5.65, 5.95, 6.81, 7.91, 9.51", \
                "6.16, 6.49, 7.46, 8.68, 10.41");
        }
        cell_fall (delay_5x5) {
        values ("4.12, 4.37, 5.13, 6.26, 8.07", \
                "4.41, 4.66, 5.40, 6.41, 8.09", \
                "4.77, 5.04, 5.83, 6.86, 8.42", \
                "5.09, 5.39, 6.25, 7.35, 8.94", \
                "5.30, 5.63, 6.60, 7.82, 9.53");
        }
        rise_transition (delay_5x5) {
        values ("6.38, 7.00, 8.79, 11.12, 14.56", \
                "6.52, 7.11, 8.89, 11.17, 14.53", \
                "7.39, 7.78, 9.24, 11.48, 14.70", \
                "9.38, 9.71, 10.80, 12.40, 15.37", \
                "12.57, 12.84, 13.71, 15.04, 17.22");
        }
        fall_transition (delay_5x5) {
        values ("6.24, 6.87, 8.68, 11.03, 14.47", \
                "6.40, 6.99, 8.77, 11.08, 14.43", \
                "7.41, 7.78, 9.15, 11.35, 14.53", \
                "9.33, 9.66, 10.71, 12.25, 14.97", \
                "12.41, 12.66, 13.49, 14.73, 16.70");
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
        values ("6.27, 6.52, 7.31, 8.43, 10.21", \
                "6.33, 6.59, 7.34, 8.40, 10.10", \
                "6.41, 6.69, 7.50, 8.55, 10.14", \
                "6.24, 6.56, 7.47, 8.63, 10.31", \
                "5.69, 6.07, 7.15, 8.48, 10.34");
        }
        cell_fall (delay_5x5) {
        values ("6.34, 6.59, 7.39, 8.51, 10.30", \
                "6.40, 6.65, 7.42, 8.47, 10.19", \
                "6.48, 6.76, 7.57, 8.63, 10.22", \
                "6.31, 6.63, 7.54, 8.70, 10.37", \
                "5.75, 6.13, 7.21, 8.54, 10.40");
        }
        rise_transition (delay_5x5) {
        values ("6.35, 6.99, 8.84, 11.25, 14.75", \
                "6.23, 6.83, 8.68, 11.10, 14.60", \
                "6.66, 7.10, 8.62, 10.97, 14.48", \
                "7.84, 8.26, 9.55, 11.37, 14.51", \
                "9.64, 10.07, 11.38, 13.15, 15.86");
        }
        fall_transition (delay_5x5) {
        values ("6.42, 7.06, 8.91, 11.32, 14.82", \
                "6.28, 6.89, 8.75, 11.17, 14.67", \
                "6.67, 7.11, 8.66, 11.04, 14.54", \
                "7.85, 8.26, 9.57, 11.40, 14.57", \
                "9.63, 10.07, 11.39, 13.17, 15.88");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.12, 4.37, 5.13, 6.26, 8.07", \
                "4.41, 4.66, 5.40, 6.41, 8.09", \
                "4.77, 5.04, 5.83, 6.86, 8.42", \
                "5.09, 5.39, 6.25, 7.35, 8.94", \
                "5.30, 5.63, 6.60, 7.82, 9.53");
        }
        cell_fall (delay_5x5) {
        values ("4.26, 4.51, 5.30, 6.44, 8.29", \
                "4.62, 4.87, 5.60, 6.63, 8.36", \
                "5.12, 5.39, 6.18, 7.22, 8.78", \
                "5.65, 5.95, 6.81, 7.91, 9.51", \
                "6.16, 6.49, 7.46, 8.68, 10.41");
        }
        rise_transition (delay_5x5) {
        values ("6.24, 6.87, 8.68, 11.03, 14.47", \
                "6.40, 6.99, 8.77, 11.08, 14.43", \
                "7.41, 7.78, 9.15, 11.35, 14.53", \
                "9.33, 9.66, 10.71, 12.25, 14.97", \
                "12.41, 12.66, 13.49, 14.73, 16.70");
        }
        fall_transition (delay_5x5) {
        values ("6.38, 7.00, 8.79, 11.12, 14.56", \
                "6.52, 7.11, 8.89, 11.17, 14.53", \
                "7.39, 7.78, 9.24, 11.48, 14.70", \
                "9.38, 9.71, 10.80, 12.40, 15.37", \
                "12.57, 12.84, 13.71, 15.04, 17.22");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5524.2;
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
      capacitance : 5.22;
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
          values ("-2.54");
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
      capacitance : 5.22;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.84;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.84;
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
        values ("6.40, 6.65, 7.43, 8.55, 10.34", \
                "6.48, 6.73, 7.49, 8.54, 10.25", \
                "6.58, 6.85, 7.66, 8.71, 10.30", \
                "6.43, 6.75, 7.65, 8.80, 10.48", \
                "5.91, 6.28, 7.35, 8.67, 10.51");
        }
        cell_fall (delay_5x5) {
        values ("6.35, 6.59, 7.38, 8.48, 10.27", \
                "6.42, 6.67, 7.43, 8.48, 10.18", \
                "6.52, 6.80, 7.60, 8.66, 10.24", \
                "6.38, 6.69, 7.60, 8.75, 10.42", \
                "5.86, 6.24, 7.30, 8.63, 10.47");
        }
        rise_transition (delay_5x5) {
        values ("6.52, 7.16, 9.01, 11.42, 14.90", \
                "6.40, 7.00, 8.87, 11.28, 14.76", \
                "6.79, 7.23, 8.79, 11.16, 14.65", \
                "7.96, 8.38, 9.68, 11.52, 14.69", \
                "9.74, 10.18, 11.50, 13.28, 15.98");
        }
        fall_transition (delay_5x5) {
        values ("6.45, 7.10, 8.95, 11.36, 14.85", \
                "6.35, 6.95, 8.81, 11.23, 14.71", \
                "6.78, 7.22, 8.75, 11.11, 14.60", \
                "7.96, 8.37, 9.66, 11.49, 14.65", \
                "9.75, 10.19, 11.50, 13.27, 15.96");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.29, 4.54, 5.32, 6.47, 8.32", \
                "4.65, 4.91, 5.63, 6.66, 8.39", \
                "5.17, 5.44, 6.23, 7.26, 8.81", \
                "5.71, 6.01, 6.87, 7.96, 9.56", \
                "6.23, 6.56, 7.53, 8.75, 10.47");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.40, 5.16, 6.28, 8.11", \
                "4.45, 4.70, 5.43, 6.44, 8.12", \
                "4.82, 5.09, 5.87, 6.91, 8.46", \
                "5.15, 5.45, 6.31, 7.40, 8.99", \
                "5.37, 5.70, 6.67, 7.88, 9.59");
        }
        rise_transition (delay_5x5) {
        values ("6.48, 7.11, 8.90, 11.23, 14.66", \
                "6.61, 7.21, 9.00, 11.28, 14.63", \
                "7.46, 7.86, 9.35, 11.58, 14.80", \
                "9.45, 9.78, 10.87, 12.47, 15.47", \
                "12.63, 12.90, 13.78, 15.10, 17.28");
        }
        fall_transition (delay_5x5) {
        values ("6.36, 6.99, 8.81, 11.15, 14.60", \
                "6.51, 7.10, 8.90, 11.20, 14.56", \
                "7.47, 7.85, 9.24, 11.46, 14.64", \
                "9.40, 9.72, 10.79, 12.33, 15.08", \
                "12.48, 12.73, 13.56, 14.81, 16.78");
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
        values ("6.35, 6.59, 7.38, 8.48, 10.27", \
                "6.42, 6.67, 7.43, 8.48, 10.18", \
                "6.52, 6.80, 7.60, 8.66, 10.24", \
                "6.38, 6.69, 7.60, 8.75, 10.42", \
                "5.86, 6.24, 7.30, 8.63, 10.47");
        }
        cell_fall (delay_5x5) {
        values ("6.40, 6.65, 7.43, 8.55, 10.34", \
                "6.48, 6.73, 7.49, 8.54, 10.25", \
                "6.58, 6.85, 7.66, 8.71, 10.30", \
                "6.43, 6.75, 7.65, 8.80, 10.48", \
                "5.91, 6.28, 7.35, 8.67, 10.51");
        }
        rise_transition (delay_5x5) {
        values ("6.45, 7.10, 8.95, 11.36, 14.85", \
                "6.35, 6.95, 8.81, 11.23, 14.71", \
                "6.78, 7.22, 8.75, 11.11, 14.60", \
                "7.96, 8.37, 9.66, 11.49, 14.65", \
                "9.75, 10.19, 11.50, 13.27, 15.96");
        }
        fall_transition (delay_5x5) {
        values ("6.52, 7.16, 9.01, 11.42, 14.90", \
                "6.40, 7.00, 8.87, 11.28, 14.76", \
                "6.79, 7.23, 8.79, 11.16, 14.65", \
                "7.96, 8.38, 9.68, 11.52, 14.69", \
                "9.74, 10.18, 11.50, 13.28, 15.98");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.15, 4.40, 5.16, 6.28, 8.11", \
                "4.45, 4.70, 5.43, 6.44, 8.12", \
                "4.82, 5.09, 5.87, 6.91, 8.46", \
                "5.15, 5.45, 6.31, 7.40, 8.99", \
                "5.37, 5.70, 6.67, 7.88, 9.59");
        }
        cell_fall (delay_5x5) {
        values ("4.29, 4.54, 5.32, 6.47, 8.32", \
                "4.65, 4.91, 5.63, 6.66, 8.39", \
                "5.17, 5.44, 6.23, 7.26, 8.81", \
                "5.71, 6.01, 6.87, 7.96, 9.56", \
                "6.23, 6.56, 7.53, 8.75, 10.47");
        }
        rise_transition (delay_5x5) {
        values ("6.36, 6.99, 8.81, 11.15, 14.60", \
                "6.51, 7.10, 8.90, 11.20, 14.56", \
                "7.47, 7.85, 9.24, 11.46, 14.64", \
                "9.40, 9.72, 10.79, 12.33, 15.08", \
                "12.48, 12.73, 13.56, 14.81, 16.78");
        }
        fall_transition (delay_5x5) {
        values ("6.48, 7.11, 8.90, 11.23, 14.66", \
                "6.61, 7.21, 9.00, 11.28, 14.63", \
                "7.46, 7.86, 9.35, 11.58, 14.80", \
                "9.45, 9.78, 10.87, 12.47, 15.47", \
                "12.63, 12.90, 13.78, 15.10, 17.28");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10998.7;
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
      capacitance : 5.45;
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
          values ("-1.95");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.45;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.42;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.42;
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
        values ("7.04, 7.31, 8.11, 9.21, 10.91", \
                "7.16, 7.42, 8.20, 9.26, 10.92", \
                "7.44, 7.71, 8.51, 9.55, 11.12", \
                "7.59, 7.90, 8.78, 9.92, 11.58", \
                "7.45, 7.82, 8.87, 10.19, 12.06");
        }
        cell_fall (delay_5x5) {
        values ("7.10, 7.37, 8.18, 9.28, 10.99", \
                "7.21, 7.48, 8.26, 9.32, 10.99", \
                "7.50, 7.78, 8.57, 9.61, 11.19", \
                "7.66, 7.97, 8.85, 9.99, 11.65", \
                "7.52, 7.89, 8.94, 10.27, 12.13");
        }
        rise_transition (delay_5x5) {
        values ("6.37, 6.85, 8.39, 10.57, 13.90", \
                "6.35, 6.79, 8.24, 10.37, 13.72", \
                "6.87, 7.23, 8.46, 10.44, 13.72", \
                "8.10, 8.43, 9.54, 11.18, 14.09", \
                "9.85, 10.22, 11.38, 13.01, 15.60");
        }
        fall_transition (delay_5x5) {
        values ("6.63, 7.16, 8.78, 10.97, 14.09", \
                "6.47, 6.94, 8.41, 10.51, 13.64", \
                "6.63, 7.01, 8.19, 10.06, 13.06", \
                "7.71, 8.02, 9.08, 10.56, 13.09", \
                "9.51, 9.88, 10.98, 12.50, 14.77");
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
        values ("7.10, 7.37, 8.18, 9.28, 10.99", \
                "7.21, 7.48, 8.26, 9.32, 10.99", \
                "7.50, 7.78, 8.57, 9.61, 11.19", \
                "7.66, 7.97, 8.85, 9.99, 11.65", \
                "7.52, 7.89, 8.94, 10.27, 12.13");
        }
        cell_fall (delay_5x5) {
        values ("7.04, 7.31, 8.11, 9.21, 10.91", \
                "7.16, 7.42, 8.20, 9.26, 10.92", \
                "7.44, 7.71, 8.51, 9.55, 11.12", \
                "7.59, 7.90, 8.78, 9.92, 11.58", \
                "7.45, 7.82, 8.87, 10.19, 12.06");
        }
        rise_transition (delay_5x5) {
        values ("6.63, 7.16, 8.78, 10.97, 14.09", \
                "6.47, 6.94, 8.41, 10.51, 13.64", \
                "6.63, 7.01, 8.19, 10.06, 13.06", \
                "7.71, 8.02, 9.08, 10.56, 13.09", \
                "9.51, 9.88, 10.98, 12.50, 14.77");
        }
        fall_transition (delay_5x5) {
        values ("6.37, 6.85, 8.39, 10.57, 13.90", \
                "6.35, 6.79, 8.24, 10.37, 13.72", \
                "6.87, 7.23, 8.46, 10.44, 13.72", \
                "8.10, 8.43, 9.54, 11.18, 14.09", \
                "9.85, 10.22, 11.38, 13.01, 15.60");
        }
      }
    }
  }
  cell (ecl_tsdff) {
    area : 2217.6000;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 16427.1;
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
      capacitance : 5.65;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("3.32");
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
          values ("-2.54");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.65;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 19.34;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 19.34;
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
        values ("7.05, 7.31, 8.09, 9.13, 10.74", \
                "7.23, 7.49, 8.25, 9.27, 10.84", \
                "7.59, 7.86, 8.64, 9.65, 11.16", \
                "7.85, 8.15, 9.01, 10.10, 11.69", \
                "7.90, 8.25, 9.25, 10.50, 12.26");
        }
        cell_fall (delay_5x5) {
        values ("6.90, 7.16, 7.94, 8.98, 10.60", \
                "7.08, 7.34, 8.10, 9.11, 10.69", \
                "7.44, 7.71, 8.49, 9.50, 11.00", \
                "7.70, 8.00, 8.86, 9.96, 11.55", \
                "7.74, 8.09, 9.10, 10.36, 12.13");
        }
        rise_transition (delay_5x5) {
        values ("6.68, 7.17, 8.74, 10.94, 14.12", \
                "6.65, 7.08, 8.52, 10.55, 13.70", \
                "6.78, 7.14, 8.31, 10.11, 13.07", \
                "7.56, 7.88, 8.92, 10.43, 12.93", \
                "8.93, 9.29, 10.40, 11.93, 14.23");
        }
        fall_transition (delay_5x5) {
        values ("6.33, 6.81, 8.33, 10.57, 14.01", \
                "6.33, 6.77, 8.18, 10.32, 13.70", \
                "6.77, 7.12, 8.33, 10.24, 13.46", \
                "7.71, 8.04, 9.12, 10.68, 13.41", \
                "8.93, 9.28, 10.34, 11.82, 14.13");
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
        values ("6.90, 7.16, 7.94, 8.98, 10.60", \
                "7.08, 7.34, 8.10, 9.11, 10.69", \
                "7.44, 7.71, 8.49, 9.50, 11.00", \
                "7.70, 8.00, 8.86, 9.96, 11.55", \
                "7.74, 8.09, 9.10, 10.36, 12.13");
        }
        cell_fall (delay_5x5) {
        values ("7.05, 7.31, 8.09, 9.13, 10.74", \
                "7.23, 7.49, 8.25, 9.27, 10.84", \
                "7.59, 7.86, 8.64, 9.65, 11.16", \
                "7.85, 8.15, 9.01, 10.10, 11.69", \
                "7.90, 8.25, 9.25, 10.50, 12.26");
        }
        rise_transition (delay_5x5) {
        values ("6.33, 6.81, 8.33, 10.57, 14.01", \
                "6.33, 6.77, 8.18, 10.32, 13.70", \
                "6.77, 7.12, 8.33, 10.24, 13.46", \
                "7.71, 8.04, 9.12, 10.68, 13.41", \
                "8.93, 9.28, 10.34, 11.82, 14.13");
        }
        fall_transition (delay_5x5) {
        values ("6.68, 7.17, 8.74, 10.94, 14.12", \
                "6.65, 7.08, 8.52, 10.55, 13.70", \
                "6.78, 7.14, 8.31, 10.11, 13.07", \
                "7.56, 7.88, 8.92, 10.43, 12.93", \
                "8.93, 9.29, 10.40, 11.93, 14.23");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10998.7;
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
      capacitance : 9.44;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.44;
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
        values ("8.43, 8.69, 9.51, 10.61, 12.31", \
                "8.52, 8.77, 9.57, 10.64, 12.31", \
                "8.86, 9.12, 9.88, 10.89, 12.47", \
                "9.26, 9.54, 10.35, 11.42, 12.98", \
                "9.57, 9.89, 10.83, 12.02, 13.71");
        }
        cell_fall (delay_5x5) {
        values ("8.32, 8.58, 9.41, 10.51, 12.21", \
                "8.40, 8.66, 9.46, 10.54, 12.21", \
                "8.75, 9.00, 9.77, 10.79, 12.36", \
                "9.13, 9.41, 10.24, 11.32, 12.89", \
                "9.43, 9.76, 10.70, 11.90, 13.60");
        }
        rise_transition (delay_5x5) {
        values ("8.34, 8.89, 10.47, 12.62, 15.73", \
                "8.09, 8.60, 10.17, 12.30, 15.44", \
                "8.09, 8.54, 9.99, 12.02, 15.09", \
                "8.87, 9.22, 10.35, 12.05, 14.86", \
                "10.37, 10.71, 11.75, 13.21, 15.39");
        }
        fall_transition (delay_5x5) {
        values ("9.11, 9.65, 11.32, 13.42, 16.23", \
                "8.67, 9.24, 10.81, 12.93, 15.75", \
                "8.23, 8.67, 10.18, 12.24, 15.03", \
                "8.78, 9.16, 10.32, 12.05, 14.66", \
                "10.37, 10.74, 11.89, 13.42, 15.53");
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
        values ("8.32, 8.58, 9.41, 10.51, 12.21", \
                "8.40, 8.66, 9.46, 10.54, 12.21", \
                "8.75, 9.00, 9.77, 10.79, 12.36", \
                "9.13, 9.41, 10.24, 11.32, 12.89", \
                "9.43, 9.76, 10.70, 11.90, 13.60");
        }
        cell_fall (delay_5x5) {
        values ("8.43, 8.69, 9.51, 10.61, 12.31", \
                "8.52, 8.77, 9.57, 10.64, 12.31", \
                "8.86, 9.12, 9.88, 10.89, 12.47", \
                "9.26, 9.54, 10.35, 11.42, 12.98", \
                "9.57, 9.89, 10.83, 12.02, 13.71");
        }
        rise_transition (delay_5x5) {
        values ("9.11, 9.65, 11.32, 13.42, 16.23", \
                "8.67, 9.24, 10.81, 12.93, 15.75", \
                "8.23, 8.67, 10.18, 12.24, 15.03", \
                "8.78, 9.16, 10.32, 12.05, 14.66", \
                "10.37, 10.74, 11.89, 13.42, 15.53");
        }
        fall_transition (delay_5x5) {
        values ("8.34, 8.89, 10.47, 12.62, 15.73", \
                "8.09, 8.60, 10.17, 12.30, 15.44", \
                "8.09, 8.54, 9.99, 12.02, 15.09", \
                "8.87, 9.22, 10.35, 12.05, 14.86", \
                "10.37, 10.71, 11.75, 13.21, 15.39");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 27014.6;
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
      capacitance : 9.59;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.59;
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
        values ("21.42, 21.69, 22.49, 23.56, 25.18", \
                "21.44, 21.71, 22.52, 23.58, 25.20", \
                "21.60, 21.87, 22.66, 23.72, 25.33", \
                "21.86, 22.13, 22.91, 23.97, 25.56", \
                "22.08, 22.35, 23.14, 24.20, 25.79");
        }
        cell_fall (delay_5x5) {
        values ("21.29, 21.56, 22.38, 23.46, 25.09", \
                "21.31, 21.59, 22.40, 23.48, 25.10", \
                "21.47, 21.74, 22.55, 23.62, 25.24", \
                "21.73, 22.00, 22.81, 23.87, 25.47", \
                "21.94, 22.22, 23.04, 24.11, 25.71");
        }
        rise_transition (delay_5x5) {
        values ("9.99, 10.49, 12.05, 14.21, 17.41", \
                "9.96, 10.45, 12.02, 14.18, 17.37", \
                "9.89, 10.38, 11.94, 13.06, 14.76", \
                "9.82, 10.31, 11.47, 12.91, 14.59", \
                "9.91, 10.38, 11.48, 12.87, 14.50");
        }
        fall_transition (delay_5x5) {
        values ("9.81, 10.31, 11.91, 14.09, 17.32", \
                "9.83, 10.28, 11.57, 13.08, 14.82", \
                "9.75, 10.19, 11.47, 13.99, 17.22", \
                "9.66, 10.09, 11.68, 13.87, 17.09", \
                "9.75, 10.17, 11.70, 13.78, 16.96");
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
        values ("21.29, 21.56, 22.38, 23.46, 25.09", \
                "21.31, 21.59, 22.40, 23.48, 25.10", \
                "21.47, 21.74, 22.55, 23.62, 25.24", \
                "21.73, 22.00, 22.81, 23.87, 25.47", \
                "21.94, 22.22, 23.04, 24.11, 25.71");
        }
        cell_fall (delay_5x5) {
        values ("21.42, 21.69, 22.49, 23.56, 25.18", \
                "21.44, 21.71, 22.52, 23.58, 25.20", \
                "21.60, 21.87, 22.66, 23.72, 25.33", \
                "21.86, 22.13, 22.91, 23.97, 25.56", \
                "22.08, 22.35, 23.14, 24.20, 25.79");
        }
        rise_transition (delay_5x5) {
        values ("9.81, 10.31, 11.91, 14.09, 17.32", \
                "9.83, 10.28, 11.57, 13.08, 14.82", \
                "9.75, 10.19, 11.47, 13.99, 17.22", \
                "9.66, 10.09, 11.68, 13.87, 17.09", \
                "9.75, 10.17, 11.70, 13.78, 16.96");
        }
        fall_transition (delay_5x5) {
        values ("9.99, 10.49, 12.05, 14.21, 17.41", \
                "9.96, 10.45, 12.02, 14.18, 17.37", \
                "9.89, 10.38, 11.94, 13.06, 14.76", \
                "9.82, 10.31, 11.47, 12.91, 14.59", \
                "9.91, 10.38, 11.48, 12.87, 14.50");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5522.9;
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
  cell (ecl_biasref) {
    area : 225.7920;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 6218.4;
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
  cell (ecl_tiebias) {
    area : 48.3840;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 1267.4;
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
}
