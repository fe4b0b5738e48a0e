/* urchin-slices: ECL/CML cells for IHP SG13G2, fast corner (hbt_bcs, res_bcs), -40 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.553..-1.553 V over the cells.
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
  voltage_map (VBIAS, -1.55);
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
      capacitance : 6.66;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.66;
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
        values ("1.51, 1.74, 2.40, 3.27, 4.59", \
                "1.67, 1.91, 2.61, 3.50, 4.87", \
                "1.89, 2.16, 2.91, 3.85, 5.25", \
                "2.10, 2.41, 3.25, 4.26, 5.70", \
                "2.35, 2.68, 3.61, 4.74, 6.28");
        }
        cell_fall (delay_5x5) {
        values ("1.34, 1.58, 2.23, 3.07, 4.36", \
                "1.41, 1.65, 2.34, 3.22, 4.57", \
                "1.45, 1.72, 2.47, 3.40, 4.79", \
                "1.40, 1.70, 2.54, 3.55, 4.98", \
                "1.25, 1.58, 2.51, 3.63, 5.16");
        }
        rise_transition (delay_5x5) {
        values ("2.30, 2.55, 3.43, 5.38, 8.40", \
                "2.80, 3.07, 4.00, 5.55, 8.52", \
                "3.79, 4.06, 5.01, 6.48, 8.93", \
                "5.39, 5.62, 6.48, 7.89, 10.22", \
                "7.90, 8.08, 8.80, 10.03, 12.24");
        }
        fall_transition (delay_5x5) {
        values ("2.18, 2.40, 3.27, 5.26, 8.32", \
                "2.70, 2.95, 3.89, 5.40, 8.41", \
                "3.71, 3.98, 4.91, 6.38, 8.77", \
                "5.32, 5.53, 6.39, 7.81, 10.15", \
                "7.86, 8.03, 8.74, 9.97, 12.20");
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
        values ("1.34, 1.58, 2.23, 3.07, 4.36", \
                "1.41, 1.65, 2.34, 3.22, 4.57", \
                "1.45, 1.72, 2.47, 3.40, 4.79", \
                "1.40, 1.70, 2.54, 3.55, 4.98", \
                "1.25, 1.58, 2.51, 3.63, 5.16");
        }
        cell_fall (delay_5x5) {
        values ("1.51, 1.74, 2.40, 3.27, 4.59", \
                "1.67, 1.91, 2.61, 3.50, 4.87", \
                "1.89, 2.16, 2.91, 3.85, 5.25", \
                "2.10, 2.41, 3.25, 4.26, 5.70", \
                "2.35, 2.68, 3.61, 4.74, 6.28");
        }
        rise_transition (delay_5x5) {
        values ("2.18, 2.40, 3.27, 5.26, 8.32", \
                "2.70, 2.95, 3.89, 5.40, 8.41", \
                "3.71, 3.98, 4.91, 6.38, 8.77", \
                "5.32, 5.53, 6.39, 7.81, 10.15", \
                "7.86, 8.03, 8.74, 9.97, 12.20");
        }
        fall_transition (delay_5x5) {
        values ("2.30, 2.55, 3.43, 5.38, 8.40", \
                "2.80, 3.07, 4.00, 5.55, 8.52", \
                "3.79, 4.06, 5.01, 6.48, 8.93", \
                "5.39, 5.62, 6.48, 7.89, 10.22", \
                "7.90, 8.08, 8.80, 10.03, 12.24");
        }
      }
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
      capacitance : 5.61;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.61;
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
        values ("0.33, 0.43, 0.77, 1.28, 2.05", \
                "0.34, 0.44, 0.75, 1.20, 1.98", \
                "0.35, 0.45, 0.74, 1.15, 1.83", \
                "0.37, 0.47, 0.76, 1.15, 1.76", \
                "0.40, 0.49, 0.78, 1.17, 1.76");
        }
        cell_fall (delay_5x5) {
        values ("0.31, 0.41, 0.75, 1.26, 2.01", \
                "0.31, 0.40, 0.71, 1.17, 1.94", \
                "0.29, 0.39, 0.68, 1.09, 1.77", \
                "0.27, 0.37, 0.66, 1.06, 1.67", \
                "0.25, 0.34, 0.63, 1.02, 1.61");
        }
        rise_transition (delay_5x5) {
        values ("3.97, 3.98, 4.07, 4.47, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.29", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
                "24.98, 24.98, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.98, 3.98, 4.08, 4.47, 5.76", \
                "6.00, 5.99, 6.02, 6.20, 6.85", \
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
        values ("0.31, 0.41, 0.75, 1.26, 2.01", \
                "0.31, 0.40, 0.71, 1.17, 1.94", \
                "0.29, 0.39, 0.68, 1.09, 1.77", \
                "0.27, 0.37, 0.66, 1.06, 1.67", \
                "0.25, 0.34, 0.63, 1.02, 1.61");
        }
        cell_fall (delay_5x5) {
        values ("0.33, 0.43, 0.77, 1.28, 2.05", \
                "0.34, 0.44, 0.75, 1.20, 1.98", \
                "0.35, 0.45, 0.74, 1.15, 1.83", \
                "0.37, 0.47, 0.76, 1.15, 1.76", \
                "0.40, 0.49, 0.78, 1.17, 1.76");
        }
        rise_transition (delay_5x5) {
        values ("3.98, 3.98, 4.08, 4.47, 5.76", \
                "6.00, 5.99, 6.02, 6.20, 6.85", \
                "10.00, 10.01, 10.02, 10.07, 10.30", \
                "16.00, 16.00, 16.01, 16.04, 16.12", \
                "24.99, 24.99, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.97, 3.98, 4.07, 4.47, 5.75", \
                "6.00, 5.99, 6.02, 6.19, 6.84", \
                "10.00, 10.01, 10.02, 10.07, 10.29", \
                "16.00, 16.00, 16.01, 16.03, 16.11", \
                "24.98, 24.98, 24.99, 25.00, 25.03");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 21924.8;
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
      capacitance : 8.09;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 8.09;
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
        values ("1.07, 1.11, 1.22, 1.36, 1.55", \
                "1.20, 1.24, 1.36, 1.51, 1.71", \
                "1.38, 1.42, 1.55, 1.72, 1.96", \
                "1.59, 1.64, 1.78, 1.96, 2.22", \
                "1.90, 1.95, 2.09, 2.27, 2.55");
        }
        cell_fall (delay_5x5) {
        values ("0.81, 0.85, 0.96, 1.09, 1.29", \
                "0.81, 0.85, 0.97, 1.11, 1.32", \
                "0.73, 0.77, 0.90, 1.07, 1.30", \
                "0.56, 0.61, 0.74, 0.92, 1.18", \
                "0.28, 0.33, 0.47, 0.66, 0.93");
        }
        rise_transition (delay_5x5) {
        values ("1.70, 1.73, 1.79, 1.90, 2.09", \
                "2.12, 2.13, 2.20, 2.31, 2.50", \
                "3.03, 3.04, 3.09, 3.19, 3.35", \
                "4.52, 4.53, 4.56, 4.63, 4.75", \
                "6.83, 6.84, 6.86, 6.91, 6.99");
        }
        fall_transition (delay_5x5) {
        values ("1.69, 1.71, 1.79, 1.90, 2.04", \
                "2.10, 2.12, 2.20, 2.31, 2.49", \
                "3.05, 3.07, 3.12, 3.20, 3.34", \
                "4.55, 4.56, 4.58, 4.65, 4.77", \
                "6.88, 6.88, 6.90, 6.95, 7.03");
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
        values ("0.81, 0.85, 0.96, 1.09, 1.29", \
                "0.81, 0.85, 0.97, 1.11, 1.32", \
                "0.73, 0.77, 0.90, 1.07, 1.30", \
                "0.56, 0.61, 0.74, 0.92, 1.18", \
                "0.28, 0.33, 0.47, 0.66, 0.93");
        }
        cell_fall (delay_5x5) {
        values ("1.07, 1.11, 1.22, 1.36, 1.55", \
                "1.20, 1.24, 1.36, 1.51, 1.71", \
                "1.38, 1.42, 1.55, 1.72, 1.96", \
                "1.59, 1.64, 1.78, 1.96, 2.22", \
                "1.90, 1.95, 2.09, 2.27, 2.55");
        }
        rise_transition (delay_5x5) {
        values ("1.69, 1.71, 1.79, 1.90, 2.04", \
                "2.10, 2.12, 2.20, 2.31, 2.49", \
                "3.05, 3.07, 3.12, 3.20, 3.34", \
                "4.55, 4.56, 4.58, 4.65, 4.77", \
                "6.88, 6.88, 6.90, 6.95, 7.03");
        }
        fall_transition (delay_5x5) {
        values ("1.70, 1.73, 1.79, 1.90, 2.09", \
                "2.12, 2.13, 2.20, 2.31, 2.50", \
                "3.03, 3.04, 3.09, 3.19, 3.35", \
                "4.52, 4.53, 4.56, 4.63, 4.75", \
                "6.83, 6.84, 6.86, 6.91, 6.99");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5489.9;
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
      capacitance : 2.44;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.44;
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
        values ("3.65, 3.85, 4.46, 5.38, 6.91", \
                "3.76, 3.98, 4.61, 5.47, 6.85", \
                "3.79, 4.01, 4.69, 5.59, 6.96", \
                "3.60, 3.86, 4.61, 5.58, 6.99", \
                "3.14, 3.46, 4.35, 5.43, 6.94");
        }
        cell_fall (delay_5x5) {
        values ("3.59, 3.79, 4.40, 5.30, 6.83", \
                "3.69, 3.90, 4.53, 5.39, 6.76", \
                "3.72, 3.94, 4.62, 5.52, 6.89", \
                "3.53, 3.79, 4.55, 5.51, 6.92", \
                "3.08, 3.40, 4.29, 5.37, 6.88");
        }
        rise_transition (delay_5x5) {
        values ("4.08, 4.66, 6.28, 8.38, 11.51", \
                "4.07, 4.49, 6.08, 8.23, 11.37", \
                "4.55, 4.95, 6.16, 7.96, 11.16", \
                "5.18, 5.56, 6.78, 8.47, 11.08", \
                "6.15, 6.55, 7.73, 9.37, 11.91");
        }
        fall_transition (delay_5x5) {
        values ("3.98, 4.57, 6.19, 8.30, 11.44", \
                "4.04, 4.45, 6.00, 8.15, 11.30", \
                "4.53, 4.91, 6.12, 7.90, 11.08", \
                "5.16, 5.54, 6.74, 8.42, 11.02", \
                "6.16, 6.55, 7.72, 9.34, 11.87");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.71, 2.90, 3.52, 4.41, 5.96", \
                "2.98, 3.19, 3.82, 4.69, 6.04", \
                "3.38, 3.60, 4.25, 5.13, 6.47", \
                "3.81, 4.05, 4.75, 5.66, 7.00", \
                "4.26, 4.54, 5.33, 6.32, 7.72");
        }
        cell_fall (delay_5x5) {
        values ("2.52, 2.73, 3.34, 4.20, 5.72", \
                "2.70, 2.91, 3.55, 4.42, 5.75", \
                "2.92, 3.14, 3.79, 4.67, 6.01", \
                "3.09, 3.33, 4.03, 4.93, 6.27", \
                "3.15, 3.43, 4.21, 5.19, 6.59");
        }
        rise_transition (delay_5x5) {
        values ("4.16, 4.74, 6.31, 8.36, 11.43", \
                "4.28, 4.69, 6.27, 8.32, 11.36", \
                "5.05, 5.40, 6.53, 8.30, 11.33", \
                "6.21, 6.51, 7.53, 9.05, 11.49", \
                "8.15, 8.39, 9.24, 10.54, 12.73");
        }
        fall_transition (delay_5x5) {
        values ("4.00, 4.58, 6.20, 8.26, 11.33", \
                "4.26, 4.63, 6.13, 8.22, 11.27", \
                "5.02, 5.37, 6.50, 8.17, 11.19", \
                "6.15, 6.45, 7.45, 8.95, 11.35", \
                "8.04, 8.28, 9.09, 10.35, 12.49");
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
        values ("3.59, 3.79, 4.40, 5.30, 6.83", \
                "3.69, 3.90, 4.53, 5.39, 6.76", \
                "3.72, 3.94, 4.62, 5.52, 6.89", \
                "3.53, 3.79, 4.55, 5.51, 6.92", \
                "3.08, 3.40, 4.29, 5.37, 6.88");
        }
        cell_fall (delay_5x5) {
        values ("3.65, 3.85, 4.46, 5.38, 6.91", \
                "3.76, 3.98, 4.61, 5.47, 6.85", \
                "3.79, 4.01, 4.69, 5.59, 6.96", \
                "3.60, 3.86, 4.61, 5.58, 6.99", \
                "3.14, 3.46, 4.35, 5.43, 6.94");
        }
        rise_transition (delay_5x5) {
        values ("3.98, 4.57, 6.19, 8.30, 11.44", \
                "4.04, 4.45, 6.00, 8.15, 11.30", \
                "4.53, 4.91, 6.12, 7.90, 11.08", \
                "5.16, 5.54, 6.74, 8.42, 11.02", \
                "6.16, 6.55, 7.72, 9.34, 11.87");
        }
        fall_transition (delay_5x5) {
        values ("4.08, 4.66, 6.28, 8.38, 11.51", \
                "4.07, 4.49, 6.08, 8.23, 11.37", \
                "4.55, 4.95, 6.16, 7.96, 11.16", \
                "5.18, 5.56, 6.78, 8.47, 11.08", \
                "6.15, 6.55, 7.73, 9.37, 11.91");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.52, 2.73, 3.34, 4.20, 5.72", \
                "2.70, 2.91, 3.55, 4.42, 5.75", \
                "2.92, 3.14, 3.79, 4.67, 6.01", \
                "3.09, 3.33, 4.03, 4.93, 6.27", \
                "3.15, 3.43, 4.21, 5.19, 6.59");
        }
        cell_fall (delay_5x5) {
        values ("2.71, 2.90, 3.52, 4.41, 5.96", \
                "2.98, 3.19, 3.82, 4.69, 6.04", \
                "3.38, 3.60, 4.25, 5.13, 6.47", \
                "3.81, 4.05, 4.75, 5.66, 7.00", \
                "4.26, 4.54, 5.33, 6.32, 7.72");
        }
        rise_transition (delay_5x5) {
        values ("4.00, 4.58, 6.20, 8.26, 11.33", \
                "4.26, 4.63, 6.13, 8.22, 11.27", \
                "5.02, 5.37, 6.50, 8.17, 11.19", \
                "6.15, 6.45, 7.45, 8.95, 11.35", \
                "8.04, 8.28, 9.09, 10.35, 12.49");
        }
        fall_transition (delay_5x5) {
        values ("4.16, 4.74, 6.31, 8.36, 11.43", \
                "4.28, 4.69, 6.27, 8.32, 11.36", \
                "5.05, 5.40, 6.53, 8.30, 11.33", \
                "6.21, 6.51, 7.53, 9.05, 11.49", \
                "8.15, 8.39, 9.24, 10.54, 12.73");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5490.7;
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
      capacitance : 2.18;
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
      capacitance : 2.18;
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
        values ("3.69, 3.89, 4.49, 5.41, 6.94", \
                "3.81, 4.02, 4.65, 5.51, 6.89", \
                "3.85, 4.07, 4.75, 5.65, 7.02", \
                "3.68, 3.94, 4.69, 5.65, 7.06", \
                "3.26, 3.57, 4.45, 5.52, 7.02");
        }
        cell_fall (delay_5x5) {
        values ("3.63, 3.83, 4.44, 5.34, 6.87", \
                "3.75, 3.96, 4.59, 5.45, 6.82", \
                "3.79, 4.01, 4.69, 5.59, 6.96", \
                "3.62, 3.88, 4.63, 5.59, 7.00", \
                "3.22, 3.53, 4.41, 5.48, 6.98");
        }
        rise_transition (delay_5x5) {
        values ("4.20, 4.77, 6.38, 8.48, 11.60", \
                "4.18, 4.62, 6.20, 8.34, 11.47", \
                "4.67, 5.07, 6.28, 8.09, 11.27", \
                "5.28, 5.67, 6.89, 8.58, 11.19", \
                "6.27, 6.66, 7.84, 9.48, 12.03");
        }
        fall_transition (delay_5x5) {
        values ("4.11, 4.70, 6.32, 8.42, 11.55", \
                "4.14, 4.57, 6.14, 8.28, 11.41", \
                "4.64, 5.03, 6.24, 8.03, 11.22", \
                "5.27, 5.65, 6.86, 8.54, 11.15", \
                "6.28, 6.67, 7.84, 9.46, 11.99");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("2.73, 2.92, 3.53, 4.42, 5.98", \
                "3.02, 3.22, 3.85, 4.71, 6.06", \
                "3.42, 3.64, 4.29, 5.16, 6.50", \
                "3.86, 4.10, 4.80, 5.70, 7.04", \
                "4.32, 4.60, 5.38, 6.36, 7.76");
        }
        cell_fall (delay_5x5) {
        values ("2.55, 2.75, 3.36, 4.22, 5.75", \
                "2.74, 2.95, 3.58, 4.44, 5.77", \
                "2.97, 3.19, 3.83, 4.70, 6.05", \
                "3.14, 3.38, 4.08, 4.97, 6.31", \
                "3.21, 3.49, 4.27, 5.24, 6.63");
        }
        rise_transition (delay_5x5) {
        values ("4.26, 4.84, 6.41, 8.46, 11.52", \
                "4.34, 4.77, 6.37, 8.42, 11.45", \
                "5.11, 5.47, 6.59, 8.39, 11.42", \
                "6.27, 6.58, 7.61, 9.13, 11.57", \
                "8.20, 8.44, 9.30, 10.61, 12.80");
        }
        fall_transition (delay_5x5) {
        values ("4.08, 4.69, 6.30, 8.36, 11.44", \
                "4.31, 4.69, 6.23, 8.32, 11.37", \
                "5.08, 5.43, 6.57, 8.25, 11.28", \
                "6.21, 6.51, 7.53, 9.02, 11.41", \
                "8.10, 8.34, 9.16, 10.43, 12.56");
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
        values ("3.63, 3.83, 4.44, 5.34, 6.87", \
                "3.75, 3.96, 4.59, 5.45, 6.82", \
                "3.79, 4.01, 4.69, 5.59, 6.96", \
                "3.62, 3.88, 4.63, 5.59, 7.00", \
                "3.22, 3.53, 4.41, 5.48, 6.98");
        }
        cell_fall (delay_5x5) {
        values ("3.69, 3.89, 4.49, 5.41, 6.94", \
                "3.81, 4.02, 4.65, 5.51, 6.89", \
                "3.85, 4.07, 4.75, 5.65, 7.02", \
                "3.68, 3.94, 4.69, 5.65, 7.06", \
                "3.26, 3.57, 4.45, 5.52, 7.02");
        }
        rise_transition (delay_5x5) {
        values ("4.11, 4.70, 6.32, 8.42, 11.55", \
                "4.14, 4.57, 6.14, 8.28, 11.41", \
                "4.64, 5.03, 6.24, 8.03, 11.22", \
                "5.27, 5.65, 6.86, 8.54, 11.15", \
                "6.28, 6.67, 7.84, 9.46, 11.99");
        }
        fall_transition (delay_5x5) {
        values ("4.20, 4.77, 6.38, 8.48, 11.60", \
                "4.18, 4.62, 6.20, 8.34, 11.47", \
                "4.67, 5.07, 6.28, 8.09, 11.27", \
                "5.28, 5.67, 6.89, 8.58, 11.19", \
                "6.27, 6.66, 7.84, 9.48, 12.03");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("2.55, 2.75, 3.36, 4.22, 5.75", \
                "2.74, 2.95, 3.58, 4.44, 5.77", \
                "2.97, 3.19, 3.83, 4.70, 6.05", \
                "3.14, 3.38, 4.08, 4.97, 6.31", \
                "3.21, 3.49, 4.27, 5.24, 6.63");
        }
        cell_fall (delay_5x5) {
        values ("2.73, 2.92, 3.53, 4.42, 5.98", \
                "3.02, 3.22, 3.85, 4.71, 6.06", \
                "3.42, 3.64, 4.29, 5.16, 6.50", \
                "3.86, 4.10, 4.80, 5.70, 7.04", \
                "4.32, 4.60, 5.38, 6.36, 7.76");
        }
        rise_transition (delay_5x5) {
        values ("4.08, 4.69, 6.30, 8.36, 11.44", \
                "4.31, 4.69, 6.23, 8.32, 11.37", \
                "5.08, 5.43, 6.57, 8.25, 11.28", \
                "6.21, 6.51, 7.53, 9.02, 11.41", \
                "8.10, 8.34, 9.16, 10.43, 12.56");
        }
        fall_transition (delay_5x5) {
        values ("4.26, 4.84, 6.41, 8.46, 11.52", \
                "4.34, 4.77, 6.37, 8.42, 11.45", \
                "5.11, 5.47, 6.59, 8.39, 11.42", \
                "6.27, 6.58, 7.61, 9.13, 11.57", \
                "8.20, 8.44, 9.30, 10.61, 12.80");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10975.2;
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
      capacitance : 9.21;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.21;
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
        values ("4.11, 4.31, 4.92, 5.80, 7.26", \
                "4.36, 4.56, 5.16, 5.99, 7.33", \
                "4.64, 4.86, 5.50, 6.36, 7.68", \
                "4.82, 5.07, 5.78, 6.71, 8.10", \
                "4.86, 5.16, 6.02, 7.09, 8.60");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.36, 4.97, 5.86, 7.33", \
                "4.41, 4.61, 5.21, 6.04, 7.39", \
                "4.70, 4.91, 5.56, 6.42, 7.74", \
                "4.88, 5.13, 5.85, 6.78, 8.16", \
                "4.94, 5.25, 6.10, 7.17, 8.67");
        }
        rise_transition (delay_5x5) {
        values ("4.20, 4.62, 6.06, 8.04, 11.13", \
                "4.26, 4.62, 5.91, 7.90, 10.98", \
                "4.67, 5.01, 6.07, 7.75, 10.86", \
                "5.30, 5.65, 6.76, 8.35, 10.92", \
                "6.17, 6.54, 7.69, 9.28, 11.78");
        }
        fall_transition (delay_5x5) {
        values ("4.17, 4.64, 6.14, 8.16, 11.07", \
                "4.12, 4.50, 5.77, 7.72, 10.57", \
                "4.36, 4.70, 5.69, 7.26, 10.06", \
                "5.06, 5.37, 6.40, 7.84, 10.13", \
                "6.12, 6.47, 7.52, 8.97, 11.27");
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
        values ("4.15, 4.36, 4.97, 5.86, 7.33", \
                "4.41, 4.61, 5.21, 6.04, 7.39", \
                "4.70, 4.91, 5.56, 6.42, 7.74", \
                "4.88, 5.13, 5.85, 6.78, 8.16", \
                "4.94, 5.25, 6.10, 7.17, 8.67");
        }
        cell_fall (delay_5x5) {
        values ("4.11, 4.31, 4.92, 5.80, 7.26", \
                "4.36, 4.56, 5.16, 5.99, 7.33", \
                "4.64, 4.86, 5.50, 6.36, 7.68", \
                "4.82, 5.07, 5.78, 6.71, 8.10", \
                "4.86, 5.16, 6.02, 7.09, 8.60");
        }
        rise_transition (delay_5x5) {
        values ("4.17, 4.64, 6.14, 8.16, 11.07", \
                "4.12, 4.50, 5.77, 7.72, 10.57", \
                "4.36, 4.70, 5.69, 7.26, 10.06", \
                "5.06, 5.37, 6.40, 7.84, 10.13", \
                "6.12, 6.47, 7.52, 8.97, 11.27");
        }
        fall_transition (delay_5x5) {
        values ("4.20, 4.62, 6.06, 8.04, 11.13", \
                "4.26, 4.62, 5.91, 7.90, 10.98", \
                "4.67, 5.01, 6.07, 7.75, 10.86", \
                "5.30, 5.65, 6.76, 8.35, 10.92", \
                "6.17, 6.54, 7.69, 9.28, 11.78");
        }
      }
    }
  }
  cell (ecl_tsdff) {
    area : 2217.6000;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 16458.9;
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
      capacitance : 2.64;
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
      capacitance : 2.64;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 16.68;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 16.68;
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
        values ("4.19, 4.39, 4.99, 5.84, 7.19", \
                "4.44, 4.64, 5.24, 6.06, 7.34", \
                "4.73, 4.95, 5.59, 6.44, 7.73", \
                "4.94, 5.19, 5.90, 6.81, 8.16", \
                "5.07, 5.36, 6.19, 7.22, 8.68");
        }
        cell_fall (delay_5x5) {
        values ("4.08, 4.28, 4.87, 5.71, 7.07", \
                "4.33, 4.54, 5.13, 5.93, 7.21", \
                "4.63, 4.84, 5.48, 6.33, 7.62", \
                "4.84, 5.08, 5.79, 6.71, 8.06", \
                "4.96, 5.25, 6.09, 7.13, 8.59");
        }
        rise_transition (delay_5x5) {
        values ("4.25, 4.67, 6.05, 8.12, 11.12", \
                "4.27, 4.61, 5.80, 7.71, 10.64", \
                "4.48, 4.78, 5.79, 7.27, 9.99", \
                "5.00, 5.33, 6.33, 7.76, 10.00", \
                "5.98, 6.30, 7.28, 8.67, 10.89");
        }
        fall_transition (delay_5x5) {
        values ("4.12, 4.53, 5.95, 8.01, 11.08", \
                "4.21, 4.56, 5.81, 7.79, 10.86", \
                "4.62, 4.95, 5.98, 7.60, 10.56", \
                "5.12, 5.45, 6.49, 7.99, 10.36", \
                "5.89, 6.22, 7.20, 8.57, 10.78");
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
        values ("4.08, 4.28, 4.87, 5.71, 7.07", \
                "4.33, 4.54, 5.13, 5.93, 7.21", \
                "4.63, 4.84, 5.48, 6.33, 7.62", \
                "4.84, 5.08, 5.79, 6.71, 8.06", \
                "4.96, 5.25, 6.09, 7.13, 8.59");
        }
        cell_fall (delay_5x5) {
        values ("4.19, 4.39, 4.99, 5.84, 7.19", \
                "4.44, 4.64, 5.24, 6.06, 7.34", \
                "4.73, 4.95, 5.59, 6.44, 7.73", \
                "4.94, 5.19, 5.90, 6.81, 8.16", \
                "5.07, 5.36, 6.19, 7.22, 8.68");
        }
        rise_transition (delay_5x5) {
        values ("4.12, 4.53, 5.95, 8.01, 11.08", \
                "4.21, 4.56, 5.81, 7.79, 10.86", \
                "4.62, 4.95, 5.98, 7.60, 10.56", \
                "5.12, 5.45, 6.49, 7.99, 10.36", \
                "5.89, 6.22, 7.20, 8.57, 10.78");
        }
        fall_transition (delay_5x5) {
        values ("4.25, 4.67, 6.05, 8.12, 11.12", \
                "4.27, 4.61, 5.80, 7.71, 10.64", \
                "4.48, 4.78, 5.79, 7.27, 9.99", \
                "5.00, 5.33, 6.33, 7.76, 10.00", \
                "5.98, 6.30, 7.28, 8.67, 10.89");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10975.2;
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
      capacitance : 7.22;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.22;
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
        values ("5.01, 5.23, 5.90, 6.86, 8.36", \
                "5.24, 5.45, 6.07, 6.95, 8.38", \
                "5.60, 5.82, 6.46, 7.32, 8.64", \
                "5.93, 6.16, 6.85, 7.76, 9.12", \
                "6.25, 6.52, 7.30, 8.29, 9.73");
        }
        cell_fall (delay_5x5) {
        values ("4.95, 5.17, 5.85, 6.82, 8.33", \
                "5.18, 5.39, 6.02, 6.90, 8.34", \
                "5.53, 5.75, 6.40, 7.28, 8.61", \
                "5.85, 6.09, 6.78, 7.70, 9.07", \
                "6.16, 6.43, 7.22, 8.23, 9.67");
        }
        rise_transition (delay_5x5) {
        values ("5.88, 6.37, 7.84, 9.79, 12.74", \
                "5.66, 6.13, 7.59, 9.55, 12.49", \
                "5.75, 6.11, 7.31, 9.22, 12.16", \
                "6.29, 6.65, 7.72, 9.23, 11.71", \
                "7.21, 7.54, 8.52, 9.92, 12.14");
        }
        fall_transition (delay_5x5) {
        values ("6.05, 6.56, 8.11, 10.09, 12.91", \
                "5.67, 6.15, 7.67, 9.61, 12.36", \
                "5.53, 5.91, 7.14, 9.05, 11.83", \
                "6.14, 6.48, 7.59, 9.10, 11.44", \
                "7.11, 7.44, 8.48, 9.92, 12.16");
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
        values ("4.95, 5.17, 5.85, 6.82, 8.33", \
                "5.18, 5.39, 6.02, 6.90, 8.34", \
                "5.53, 5.75, 6.40, 7.28, 8.61", \
                "5.85, 6.09, 6.78, 7.70, 9.07", \
                "6.16, 6.43, 7.22, 8.23, 9.67");
        }
        cell_fall (delay_5x5) {
        values ("5.01, 5.23, 5.90, 6.86, 8.36", \
                "5.24, 5.45, 6.07, 6.95, 8.38", \
                "5.60, 5.82, 6.46, 7.32, 8.64", \
                "5.93, 6.16, 6.85, 7.76, 9.12", \
                "6.25, 6.52, 7.30, 8.29, 9.73");
        }
        rise_transition (delay_5x5) {
        values ("6.05, 6.56, 8.11, 10.09, 12.91", \
                "5.67, 6.15, 7.67, 9.61, 12.36", \
                "5.53, 5.91, 7.14, 9.05, 11.83", \
                "6.14, 6.48, 7.59, 9.10, 11.44", \
                "7.11, 7.44, 8.48, 9.92, 12.16");
        }
        fall_transition (delay_5x5) {
        values ("5.88, 6.37, 7.84, 9.79, 12.74", \
                "5.66, 6.13, 7.59, 9.55, 12.49", \
                "5.75, 6.11, 7.31, 9.22, 12.16", \
                "6.29, 6.65, 7.72, 9.23, 11.71", \
                "7.21, 7.54, 8.52, 9.92, 12.14");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 26987.0;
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
      capacitance : 7.39;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.39;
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
        values ("12.79, 13.00, 13.66, 14.55, 15.95", \
                "12.94, 13.15, 13.80, 14.68, 16.08", \
                "13.22, 13.43, 14.07, 14.95, 16.33", \
                "13.49, 13.69, 14.34, 15.22, 16.59", \
                "13.73, 13.94, 14.59, 15.47, 16.83");
        }
        cell_fall (delay_5x5) {
        values ("12.69, 12.91, 13.57, 14.47, 15.89", \
                "12.84, 13.06, 13.71, 14.61, 16.02", \
                "13.12, 13.34, 13.99, 14.88, 16.27", \
                "13.38, 13.61, 14.26, 15.15, 16.54", \
                "13.62, 13.84, 14.50, 15.38, 16.78");
        }
        rise_transition (delay_5x5) {
        values ("6.62, 7.09, 8.53, 10.46, 13.09", \
                "6.57, 7.04, 8.48, 10.41, 13.05", \
                "6.47, 6.94, 8.37, 10.30, 12.94", \
                "6.52, 6.89, 8.28, 10.18, 12.81", \
                "6.56, 7.00, 8.40, 10.36, 12.74");
        }
        fall_transition (delay_5x5) {
        values ("6.46, 6.94, 8.41, 10.43, 13.45", \
                "6.40, 6.88, 8.35, 10.37, 13.42", \
                "6.34, 6.82, 8.29, 10.32, 13.34", \
                "6.28, 6.83, 8.25, 10.26, 13.29", \
                "6.33, 6.78, 8.18, 10.06, 13.22");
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
        values ("12.69, 12.91, 13.57, 14.47, 15.89", \
                "12.84, 13.06, 13.71, 14.61, 16.02", \
                "13.12, 13.34, 13.99, 14.88, 16.27", \
                "13.38, 13.61, 14.26, 15.15, 16.54", \
                "13.62, 13.84, 14.50, 15.38, 16.78");
        }
        cell_fall (delay_5x5) {
        values ("12.79, 13.00, 13.66, 14.55, 15.95", \
                "12.94, 13.15, 13.80, 14.68, 16.08", \
                "13.22, 13.43, 14.07, 14.95, 16.33", \
                "13.49, 13.69, 14.34, 15.22, 16.59", \
                "13.73, 13.94, 14.59, 15.47, 16.83");
        }
        rise_transition (delay_5x5) {
        values ("6.46, 6.94, 8.41, 10.43, 13.45", \
                "6.40, 6.88, 8.35, 10.37, 13.42", \
                "6.34, 6.82, 8.29, 10.32, 13.34", \
                "6.28, 6.83, 8.25, 10.26, 13.29", \
                "6.33, 6.78, 8.18, 10.06, 13.22");
        }
        fall_transition (delay_5x5) {
        values ("6.62, 7.09, 8.53, 10.46, 13.09", \
                "6.57, 7.04, 8.48, 10.41, 13.05", \
                "6.47, 6.94, 8.37, 10.30, 12.94", \
                "6.52, 6.89, 8.28, 10.18, 12.81", \
                "6.56, 7.00, 8.40, 10.36, 12.74");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5464.3;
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
    cell_leakage_power : 5225.3;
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
}
