/* urchin-slices: ECL/CML cells for IHP SG13G2, slow corner (hbt_wcs, res_wcs), 125 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.647..-1.642 V over the cells.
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
  voltage_map (VBIAS, -1.64);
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
    cell_leakage_power : 7001.1;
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
      capacitance : 6.05;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 6.05;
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
                "0.54, 0.69, 1.13, 1.73, 2.65", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        cell_fall (delay_5x5) {
        values ("0.55, 0.71, 1.20, 1.82, 2.68", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.75, 2.71", \
                "0.54, 0.69, 1.13, 1.73, 2.65", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        rise_transition (delay_5x5) {
        values ("3.95, 3.96, 4.12, 4.63, 5.98", \
                "5.96, 5.96, 6.02, 6.26, 7.09", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.99, 24.99, 25.00, 25.02");
        }
        fall_transition (delay_5x5) {
        values ("3.95, 3.96, 4.11, 4.62, 5.98", \
                "5.96, 5.95, 6.02, 6.26, 7.08", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.98, 24.99, 24.99, 25.02");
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
        values ("0.55, 0.71, 1.20, 1.82, 2.68", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.75, 2.71", \
                "0.54, 0.69, 1.13, 1.73, 2.65", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        cell_fall (delay_5x5) {
        values ("0.55, 0.71, 1.20, 1.82, 2.68", \
                "0.54, 0.69, 1.16, 1.80, 2.74", \
                "0.54, 0.69, 1.14, 1.76, 2.71", \
                "0.54, 0.69, 1.13, 1.73, 2.65", \
                "0.54, 0.69, 1.13, 1.72, 2.62");
        }
        rise_transition (delay_5x5) {
        values ("3.95, 3.96, 4.11, 4.62, 5.98", \
                "5.96, 5.95, 6.02, 6.26, 7.08", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.98, 24.99, 24.99, 25.02");
        }
        fall_transition (delay_5x5) {
        values ("3.95, 3.96, 4.12, 4.63, 5.98", \
                "5.96, 5.96, 6.02, 6.26, 7.09", \
                "10.00, 9.99, 9.99, 10.08, 10.42", \
                "16.00, 16.01, 16.01, 16.03, 16.17", \
                "24.98, 24.99, 24.99, 25.00, 25.02");
        }
      }
    }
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
      capacitance : 10.17;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 10.17;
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
        values ("2.50, 2.78, 3.56, 4.53, 6.17", \
                "2.65, 2.96, 3.81, 4.87, 6.38", \
                "2.88, 3.22, 4.17, 5.31, 6.94", \
                "3.09, 3.47, 4.52, 5.79, 7.54", \
                "3.31, 3.71, 4.86, 6.27, 8.20");
        }
        cell_fall (delay_5x5) {
        values ("2.35, 2.65, 3.44, 4.42, 6.01", \
                "2.43, 2.74, 3.60, 4.67, 6.19", \
                "2.53, 2.87, 3.82, 4.96, 6.60", \
                "2.54, 2.92, 3.97, 5.24, 6.98", \
                "2.46, 2.86, 4.01, 5.42, 7.34");
        }
        rise_transition (delay_5x5) {
        values ("2.80, 3.05, 4.25, 6.59, 10.15", \
                "3.70, 3.96, 4.85, 6.83, 10.28", \
                "5.34, 5.56, 6.43, 7.82, 10.82", \
                "7.83, 8.02, 8.78, 10.07, 12.33", \
                "11.69, 11.85, 12.47, 13.54, 15.53");
        }
        fall_transition (delay_5x5) {
        values ("2.92, 3.19, 4.37, 6.65, 10.19", \
                "3.85, 4.10, 5.00, 6.93, 10.35", \
                "5.47, 5.70, 6.60, 8.02, 10.94", \
                "7.94, 8.15, 8.92, 10.24, 12.56", \
                "11.81, 11.97, 12.59, 13.68, 15.72");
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
        values ("2.35, 2.65, 3.44, 4.42, 6.01", \
                "2.43, 2.74, 3.60, 4.67, 6.19", \
                "2.53, 2.87, 3.82, 4.96, 6.60", \
                "2.54, 2.92, 3.97, 5.24, 6.98", \
                "2.46, 2.86, 4.01, 5.42, 7.34");
        }
        cell_fall (delay_5x5) {
        values ("2.50, 2.78, 3.56, 4.53, 6.17", \
                "2.65, 2.96, 3.81, 4.87, 6.38", \
                "2.88, 3.22, 4.17, 5.31, 6.94", \
                "3.09, 3.47, 4.52, 5.79, 7.54", \
                "3.31, 3.71, 4.86, 6.27, 8.20");
        }
        rise_transition (delay_5x5) {
        values ("2.92, 3.19, 4.37, 6.65, 10.19", \
                "3.85, 4.10, 5.00, 6.93, 10.35", \
                "5.47, 5.70, 6.60, 8.02, 10.94", \
                "7.94, 8.15, 8.92, 10.24, 12.56", \
                "11.81, 11.97, 12.59, 13.68, 15.72");
        }
        fall_transition (delay_5x5) {
        values ("2.80, 3.05, 4.25, 6.59, 10.15", \
                "3.70, 3.96, 4.85, 6.83, 10.28", \
                "5.34, 5.56, 6.43, 7.82, 10.82", \
                "7.83, 8.02, 8.78, 10.07, 12.33", \
                "11.69, 11.85, 12.47, 13.54, 15.53");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 9809.1;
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
      capacitance : 9.03;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.03;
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
        values ("8.45, 8.72, 9.53, 10.63, 12.32", \
                "8.54, 8.79, 9.58, 10.65, 12.29", \
                "8.88, 9.13, 9.87, 10.87, 12.41", \
                "9.26, 9.52, 10.32, 11.36, 12.89", \
                "9.54, 9.84, 10.75, 11.90, 13.56");
        }
        cell_fall (delay_5x5) {
        values ("8.35, 8.62, 9.44, 10.54, 12.22", \
                "8.42, 8.68, 9.47, 10.55, 12.20", \
                "8.76, 9.01, 9.76, 10.76, 12.31", \
                "9.13, 9.40, 10.21, 11.25, 12.79", \
                "9.39, 9.71, 10.62, 11.79, 13.45");
        }
        rise_transition (delay_5x5) {
        values ("8.34, 8.86, 10.39, 12.50, 15.59", \
                "8.05, 8.54, 10.04, 12.10, 15.22", \
                "7.99, 8.42, 9.79, 11.74, 14.75", \
                "8.72, 9.05, 10.12, 11.74, 14.47", \
                "10.14, 10.47, 11.47, 12.90, 15.03");
        }
        fall_transition (delay_5x5) {
        values ("9.08, 9.60, 11.18, 13.31, 16.14", \
                "8.58, 9.12, 10.63, 12.71, 15.56", \
                "8.05, 8.48, 9.91, 11.89, 14.69", \
                "8.55, 8.91, 10.00, 11.64, 14.20", \
                "10.02, 10.36, 11.45, 12.93, 15.00");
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
        values ("8.35, 8.62, 9.44, 10.54, 12.22", \
                "8.42, 8.68, 9.47, 10.55, 12.20", \
                "8.76, 9.01, 9.76, 10.76, 12.31", \
                "9.13, 9.40, 10.21, 11.25, 12.79", \
                "9.39, 9.71, 10.62, 11.79, 13.45");
        }
        cell_fall (delay_5x5) {
        values ("8.45, 8.72, 9.53, 10.63, 12.32", \
                "8.54, 8.79, 9.58, 10.65, 12.29", \
                "8.88, 9.13, 9.87, 10.87, 12.41", \
                "9.26, 9.52, 10.32, 11.36, 12.89", \
                "9.54, 9.84, 10.75, 11.90, 13.56");
        }
        rise_transition (delay_5x5) {
        values ("9.08, 9.60, 11.18, 13.31, 16.14", \
                "8.58, 9.12, 10.63, 12.71, 15.56", \
                "8.05, 8.48, 9.91, 11.89, 14.69", \
                "8.55, 8.91, 10.00, 11.64, 14.20", \
                "10.02, 10.36, 11.45, 12.93, 15.00");
        }
        fall_transition (delay_5x5) {
        values ("8.34, 8.86, 10.39, 12.50, 15.59", \
                "8.05, 8.54, 10.04, 12.10, 15.22", \
                "7.99, 8.42, 9.79, 11.74, 14.75", \
                "8.72, 9.05, 10.12, 11.74, 14.47", \
                "10.14, 10.47, 11.47, 12.90, 15.03");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 24768.7;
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
      capacitance : 9.12;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.12;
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
        values ("21.48, 21.75, 22.56, 23.63, 25.26", \
                "21.48, 21.75, 22.56, 23.64, 25.25", \
                "21.64, 21.91, 22.71, 23.77, 25.37", \
                "21.92, 22.18, 22.97, 24.02, 25.60", \
                "22.14, 22.42, 23.22, 24.26, 25.85");
        }
        cell_fall (delay_5x5) {
        values ("21.35, 21.62, 22.45, 23.53, 25.16", \
                "21.36, 21.63, 22.45, 23.53, 25.15", \
                "21.51, 21.78, 22.58, 23.66, 25.28", \
                "21.78, 22.05, 22.85, 23.92, 25.51", \
                "22.01, 22.28, 23.09, 24.17, 25.76");
        }
        rise_transition (delay_5x5) {
        values ("10.11, 10.61, 12.15, 14.30, 17.46", \
                "10.13, 10.56, 12.10, 14.24, 17.43", \
                "9.97, 10.47, 12.00, 14.15, 14.82", \
                "9.88, 10.36, 11.86, 12.93, 14.60", \
                "9.98, 10.43, 11.86, 12.86, 14.48");
        }
        fall_transition (delay_5x5) {
        values ("9.95, 10.45, 12.01, 14.17, 17.38", \
                "9.91, 10.41, 11.67, 13.17, 14.89", \
                "9.83, 10.27, 11.54, 13.04, 17.27", \
                "9.70, 10.13, 11.36, 13.90, 17.12", \
                "9.77, 10.18, 11.36, 13.80, 16.96");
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
        values ("21.35, 21.62, 22.45, 23.53, 25.16", \
                "21.36, 21.63, 22.45, 23.53, 25.15", \
                "21.51, 21.78, 22.58, 23.66, 25.28", \
                "21.78, 22.05, 22.85, 23.92, 25.51", \
                "22.01, 22.28, 23.09, 24.17, 25.76");
        }
        cell_fall (delay_5x5) {
        values ("21.48, 21.75, 22.56, 23.63, 25.26", \
                "21.48, 21.75, 22.56, 23.64, 25.25", \
                "21.64, 21.91, 22.71, 23.77, 25.37", \
                "21.92, 22.18, 22.97, 24.02, 25.60", \
                "22.14, 22.42, 23.22, 24.26, 25.85");
        }
        rise_transition (delay_5x5) {
        values ("9.95, 10.45, 12.01, 14.17, 17.38", \
                "9.91, 10.41, 11.67, 13.17, 14.89", \
                "9.83, 10.27, 11.54, 13.04, 17.27", \
                "9.70, 10.13, 11.36, 13.90, 17.12", \
                "9.77, 10.18, 11.36, 13.80, 16.96");
        }
        fall_transition (delay_5x5) {
        values ("10.11, 10.61, 12.15, 14.30, 17.46", \
                "10.13, 10.56, 12.10, 14.24, 17.43", \
                "9.97, 10.47, 12.00, 14.15, 14.82", \
                "9.88, 10.36, 11.86, 12.93, 14.60", \
                "9.98, 10.43, 11.86, 12.86, 14.48");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4929.7;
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
      capacitance : 4.08;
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
      capacitance : 4.08;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.77;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.77;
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
        values ("6.44, 6.69, 7.47, 8.58, 10.37", \
                "6.53, 6.78, 7.52, 8.56, 10.26", \
                "6.68, 6.94, 7.73, 8.76, 10.32", \
                "6.58, 6.88, 7.76, 8.88, 10.52", \
                "6.09, 6.45, 7.49, 8.77, 10.58");
        }
        cell_fall (delay_5x5) {
        values ("6.38, 6.62, 7.41, 8.51, 10.29", \
                "6.47, 6.71, 7.46, 8.50, 10.19", \
                "6.61, 6.88, 7.66, 8.69, 10.25", \
                "6.51, 6.82, 7.70, 8.82, 10.46", \
                "6.04, 6.40, 7.43, 8.72, 10.53");
        }
        rise_transition (delay_5x5) {
        values ("6.53, 7.15, 8.92, 11.27, 14.74", \
                "6.37, 6.95, 8.75, 11.08, 14.56", \
                "6.67, 7.09, 8.59, 10.90, 14.36", \
                "7.77, 8.18, 9.44, 11.22, 14.33", \
                "9.43, 9.85, 11.14, 12.90, 15.58");
        }
        fall_transition (delay_5x5) {
        values ("6.47, 7.09, 8.88, 11.24, 14.72", \
                "6.32, 6.90, 8.70, 11.05, 14.53", \
                "6.66, 7.08, 8.57, 10.87, 14.34", \
                "7.77, 8.18, 9.43, 11.21, 14.31", \
                "9.45, 9.87, 11.15, 12.90, 15.59");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.17, 4.41, 5.17, 6.29, 8.13", \
                "4.54, 4.78, 5.50, 6.49, 8.18", \
                "5.05, 5.31, 6.09, 7.11, 8.64", \
                "5.59, 5.88, 6.73, 7.81, 9.39", \
                "6.12, 6.45, 7.40, 8.60, 10.30");
        }
        cell_fall (delay_5x5) {
        values ("4.04, 4.28, 5.02, 6.11, 7.94", \
                "4.33, 4.58, 5.31, 6.28, 7.94", \
                "4.71, 4.97, 5.75, 6.77, 8.30", \
                "5.06, 5.35, 6.19, 7.27, 8.84", \
                "5.29, 5.62, 6.57, 7.76, 9.45");
        }
        rise_transition (delay_5x5) {
        values ("6.27, 6.91, 8.72, 11.06, 14.53", \
                "6.37, 6.97, 8.78, 11.09, 14.49", \
                "7.25, 7.61, 9.06, 11.34, 14.64", \
                "9.16, 9.49, 10.58, 12.18, 15.22", \
                "12.17, 12.44, 13.35, 14.69, 16.93");
        }
        fall_transition (delay_5x5) {
        values ("6.16, 6.82, 8.65, 11.04, 14.54", \
                "6.28, 6.87, 8.71, 11.06, 14.49", \
                "7.27, 7.63, 8.98, 11.26, 14.55", \
                "9.12, 9.45, 10.51, 12.05, 14.87", \
                "12.02, 12.28, 13.14, 14.41, 16.43");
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
        values ("6.38, 6.62, 7.41, 8.51, 10.29", \
                "6.47, 6.71, 7.46, 8.50, 10.19", \
                "6.61, 6.88, 7.66, 8.69, 10.25", \
                "6.51, 6.82, 7.70, 8.82, 10.46", \
                "6.04, 6.40, 7.43, 8.72, 10.53");
        }
        cell_fall (delay_5x5) {
        values ("6.44, 6.69, 7.47, 8.58, 10.37", \
                "6.53, 6.78, 7.52, 8.56, 10.26", \
                "6.68, 6.94, 7.73, 8.76, 10.32", \
                "6.58, 6.88, 7.76, 8.88, 10.52", \
                "6.09, 6.45, 7.49, 8.77, 10.58");
        }
        rise_transition (delay_5x5) {
        values ("6.47, 7.09, 8.88, 11.24, 14.72", \
                "6.32, 6.90, 8.70, 11.05, 14.53", \
                "6.66, 7.08, 8.57, 10.87, 14.34", \
                "7.77, 8.18, 9.43, 11.21, 14.31", \
                "9.45, 9.87, 11.15, 12.90, 15.59");
        }
        fall_transition (delay_5x5) {
        values ("6.53, 7.15, 8.92, 11.27, 14.74", \
                "6.37, 6.95, 8.75, 11.08, 14.56", \
                "6.67, 7.09, 8.59, 10.90, 14.36", \
                "7.77, 8.18, 9.44, 11.22, 14.33", \
                "9.43, 9.85, 11.14, 12.90, 15.58");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.04, 4.28, 5.02, 6.11, 7.94", \
                "4.33, 4.58, 5.31, 6.28, 7.94", \
                "4.71, 4.97, 5.75, 6.77, 8.30", \
                "5.06, 5.35, 6.19, 7.27, 8.84", \
                "5.29, 5.62, 6.57, 7.76, 9.45");
        }
        cell_fall (delay_5x5) {
        values ("4.17, 4.41, 5.17, 6.29, 8.13", \
                "4.54, 4.78, 5.50, 6.49, 8.18", \
                "5.05, 5.31, 6.09, 7.11, 8.64", \
                "5.59, 5.88, 6.73, 7.81, 9.39", \
                "6.12, 6.45, 7.40, 8.60, 10.30");
        }
        rise_transition (delay_5x5) {
        values ("6.16, 6.82, 8.65, 11.04, 14.54", \
                "6.28, 6.87, 8.71, 11.06, 14.49", \
                "7.27, 7.63, 8.98, 11.26, 14.55", \
                "9.12, 9.45, 10.51, 12.05, 14.87", \
                "12.02, 12.28, 13.14, 14.41, 16.43");
        }
        fall_transition (delay_5x5) {
        values ("6.27, 6.91, 8.72, 11.06, 14.53", \
                "6.37, 6.97, 8.78, 11.09, 14.49", \
                "7.25, 7.61, 9.06, 11.34, 14.64", \
                "9.16, 9.49, 10.58, 12.18, 15.22", \
                "12.17, 12.44, 13.35, 14.69, 16.93");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4929.1;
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
      capacitance : 4.88;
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
      capacitance : 4.88;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.32;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.32;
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
        values ("6.38, 6.63, 7.42, 8.54, 10.33", \
                "6.46, 6.70, 7.46, 8.51, 10.21", \
                "6.58, 6.85, 7.64, 8.68, 10.24", \
                "6.46, 6.77, 7.65, 8.78, 10.42", \
                "5.94, 6.31, 7.35, 8.65, 10.46");
        }
        cell_fall (delay_5x5) {
        values ("6.30, 6.55, 7.34, 8.45, 10.23", \
                "6.38, 6.63, 7.38, 8.42, 10.12", \
                "6.50, 6.77, 7.56, 8.60, 10.15", \
                "6.38, 6.69, 7.57, 8.70, 10.35", \
                "5.87, 6.23, 7.28, 8.58, 10.40");
        }
        rise_transition (delay_5x5) {
        values ("6.44, 7.05, 8.83, 11.19, 14.67", \
                "6.26, 6.84, 8.64, 10.99, 14.47", \
                "6.55, 6.97, 8.47, 10.78, 14.26", \
                "7.66, 8.07, 9.32, 11.11, 14.22", \
                "9.32, 9.75, 11.04, 12.79, 15.48");
        }
        fall_transition (delay_5x5) {
        values ("6.37, 6.99, 8.78, 11.14, 14.63", \
                "6.21, 6.79, 8.59, 10.94, 14.43", \
                "6.54, 6.96, 8.44, 10.74, 14.22", \
                "7.66, 8.06, 9.32, 11.09, 14.19", \
                "9.34, 9.76, 11.04, 12.79, 15.48");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.15, 4.39, 5.15, 6.28, 8.11", \
                "4.50, 4.75, 5.47, 6.47, 8.16", \
                "5.00, 5.26, 6.04, 7.07, 8.61", \
                "5.53, 5.82, 6.67, 7.76, 9.34", \
                "6.05, 6.38, 7.33, 8.54, 10.24");
        }
        cell_fall (delay_5x5) {
        values ("4.02, 4.26, 5.00, 6.09, 7.91", \
                "4.30, 4.55, 5.28, 6.26, 7.91", \
                "4.66, 4.93, 5.71, 6.73, 8.28", \
                "4.99, 5.29, 6.14, 7.22, 8.79", \
                "5.22, 5.55, 6.50, 7.70, 9.39");
        }
        rise_transition (delay_5x5) {
        values ("6.18, 6.81, 8.61, 10.96, 14.43", \
                "6.28, 6.88, 8.67, 10.99, 14.38", \
                "7.19, 7.55, 8.97, 11.22, 14.54", \
                "9.10, 9.42, 10.51, 12.10, 15.12", \
                "12.11, 12.39, 13.28, 14.63, 16.86");
        }
        fall_transition (delay_5x5) {
        values ("6.05, 6.70, 8.54, 10.92, 14.42", \
                "6.20, 6.78, 8.59, 10.94, 14.37", \
                "7.22, 7.57, 8.90, 11.14, 14.43", \
                "9.06, 9.38, 10.44, 11.99, 14.76", \
                "11.96, 12.21, 13.06, 14.33, 16.38");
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
        values ("6.30, 6.55, 7.34, 8.45, 10.23", \
                "6.38, 6.63, 7.38, 8.42, 10.12", \
                "6.50, 6.77, 7.56, 8.60, 10.15", \
                "6.38, 6.69, 7.57, 8.70, 10.35", \
                "5.87, 6.23, 7.28, 8.58, 10.40");
        }
        cell_fall (delay_5x5) {
        values ("6.38, 6.63, 7.42, 8.54, 10.33", \
                "6.46, 6.70, 7.46, 8.51, 10.21", \
                "6.58, 6.85, 7.64, 8.68, 10.24", \
                "6.46, 6.77, 7.65, 8.78, 10.42", \
                "5.94, 6.31, 7.35, 8.65, 10.46");
        }
        rise_transition (delay_5x5) {
        values ("6.37, 6.99, 8.78, 11.14, 14.63", \
                "6.21, 6.79, 8.59, 10.94, 14.43", \
                "6.54, 6.96, 8.44, 10.74, 14.22", \
                "7.66, 8.06, 9.32, 11.09, 14.19", \
                "9.34, 9.76, 11.04, 12.79, 15.48");
        }
        fall_transition (delay_5x5) {
        values ("6.44, 7.05, 8.83, 11.19, 14.67", \
                "6.26, 6.84, 8.64, 10.99, 14.47", \
                "6.55, 6.97, 8.47, 10.78, 14.26", \
                "7.66, 8.07, 9.32, 11.11, 14.22", \
                "9.32, 9.75, 11.04, 12.79, 15.48");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.02, 4.26, 5.00, 6.09, 7.91", \
                "4.30, 4.55, 5.28, 6.26, 7.91", \
                "4.66, 4.93, 5.71, 6.73, 8.28", \
                "4.99, 5.29, 6.14, 7.22, 8.79", \
                "5.22, 5.55, 6.50, 7.70, 9.39");
        }
        cell_fall (delay_5x5) {
        values ("4.15, 4.39, 5.15, 6.28, 8.11", \
                "4.50, 4.75, 5.47, 6.47, 8.16", \
                "5.00, 5.26, 6.04, 7.07, 8.61", \
                "5.53, 5.82, 6.67, 7.76, 9.34", \
                "6.05, 6.38, 7.33, 8.54, 10.24");
        }
        rise_transition (delay_5x5) {
        values ("6.05, 6.70, 8.54, 10.92, 14.42", \
                "6.20, 6.78, 8.59, 10.94, 14.37", \
                "7.22, 7.57, 8.90, 11.14, 14.43", \
                "9.06, 9.38, 10.44, 11.99, 14.76", \
                "11.96, 12.21, 13.06, 14.33, 16.38");
        }
        fall_transition (delay_5x5) {
        values ("6.18, 6.81, 8.61, 10.96, 14.43", \
                "6.28, 6.88, 8.67, 10.99, 14.38", \
                "7.19, 7.55, 8.97, 11.22, 14.54", \
                "9.10, 9.42, 10.51, 12.10, 15.12", \
                "12.11, 12.39, 13.28, 14.63, 16.86");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 9809.1;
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
      capacitance : 5.42;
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
      capacitance : 5.42;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.02;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.02;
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
        values ("7.08, 7.35, 8.16, 9.26, 10.96", \
                "7.20, 7.46, 8.24, 9.30, 10.96", \
                "7.51, 7.78, 8.56, 9.58, 11.13", \
                "7.69, 7.98, 8.84, 9.94, 11.56", \
                "7.57, 7.92, 8.92, 10.20, 12.01");
        }
        cell_fall (delay_5x5) {
        values ("7.13, 7.41, 8.22, 9.32, 11.03", \
                "7.25, 7.51, 8.29, 9.35, 11.02", \
                "7.57, 7.84, 8.62, 9.64, 11.19", \
                "7.76, 8.05, 8.91, 10.01, 11.63", \
                "7.64, 7.99, 9.00, 10.27, 12.09");
        }
        rise_transition (delay_5x5) {
        values ("6.58, 7.04, 8.51, 10.61, 13.91", \
                "6.56, 6.98, 8.36, 10.37, 13.64", \
                "7.05, 7.37, 8.53, 10.39, 13.55", \
                "8.21, 8.52, 9.53, 11.07, 13.86", \
                "9.89, 10.23, 11.34, 12.84, 15.36");
        }
        fall_transition (delay_5x5) {
        values ("6.76, 7.27, 8.82, 10.93, 14.02", \
                "6.55, 7.02, 8.43, 10.42, 13.48", \
                "6.70, 7.05, 8.14, 9.90, 12.79", \
                "7.75, 8.03, 9.00, 10.36, 12.73", \
                "9.46, 9.80, 10.80, 12.20, 14.35");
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
        values ("7.13, 7.41, 8.22, 9.32, 11.03", \
                "7.25, 7.51, 8.29, 9.35, 11.02", \
                "7.57, 7.84, 8.62, 9.64, 11.19", \
                "7.76, 8.05, 8.91, 10.01, 11.63", \
                "7.64, 7.99, 9.00, 10.27, 12.09");
        }
        cell_fall (delay_5x5) {
        values ("7.08, 7.35, 8.16, 9.26, 10.96", \
                "7.20, 7.46, 8.24, 9.30, 10.96", \
                "7.51, 7.78, 8.56, 9.58, 11.13", \
                "7.69, 7.98, 8.84, 9.94, 11.56", \
                "7.57, 7.92, 8.92, 10.20, 12.01");
        }
        rise_transition (delay_5x5) {
        values ("6.76, 7.27, 8.82, 10.93, 14.02", \
                "6.55, 7.02, 8.43, 10.42, 13.48", \
                "6.70, 7.05, 8.14, 9.90, 12.79", \
                "7.75, 8.03, 9.00, 10.36, 12.73", \
                "9.46, 9.80, 10.80, 12.20, 14.35");
        }
        fall_transition (delay_5x5) {
        values ("6.58, 7.04, 8.51, 10.61, 13.91", \
                "6.56, 6.98, 8.36, 10.37, 13.64", \
                "7.05, 7.37, 8.53, 10.39, 13.55", \
                "8.21, 8.52, 9.53, 11.07, 13.86", \
                "9.89, 10.23, 11.34, 12.84, 15.36");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 19509.7;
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
      capacitance : 12.43;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 12.43;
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
        values ("1.72, 1.77, 1.90, 2.06, 2.29", \
                "1.85, 1.89, 2.03, 2.20, 2.44", \
                "2.03, 2.08, 2.22, 2.41, 2.67", \
                "2.23, 2.28, 2.43, 2.63, 2.91", \
                "2.49, 2.54, 2.69, 2.90, 3.20");
        }
        cell_fall (delay_5x5) {
        values ("1.52, 1.56, 1.69, 1.86, 2.09", \
                "1.53, 1.58, 1.71, 1.89, 2.13", \
                "1.50, 1.55, 1.70, 1.88, 2.15", \
                "1.39, 1.44, 1.59, 1.79, 2.08", \
                "1.19, 1.24, 1.39, 1.60, 1.90");
        }
        rise_transition (delay_5x5) {
        values ("2.35, 2.37, 2.44, 2.53, 2.64", \
                "3.15, 3.17, 3.22, 3.31, 3.46", \
                "4.66, 4.67, 4.71, 4.79, 4.92", \
                "6.94, 6.95, 6.99, 7.04, 7.15", \
                "10.43, 10.44, 10.46, 10.50, 10.58");
        }
        fall_transition (delay_5x5) {
        values ("2.35, 2.36, 2.40, 2.51, 2.66", \
                "3.14, 3.16, 3.21, 3.30, 3.42", \
                "4.66, 4.68, 4.72, 4.80, 4.92", \
                "6.98, 6.99, 7.01, 7.07, 7.17", \
                "10.50, 10.50, 10.52, 10.56, 10.63");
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
        values ("1.52, 1.56, 1.69, 1.86, 2.09", \
                "1.53, 1.58, 1.71, 1.89, 2.13", \
                "1.50, 1.55, 1.70, 1.88, 2.15", \
                "1.39, 1.44, 1.59, 1.79, 2.08", \
                "1.19, 1.24, 1.39, 1.60, 1.90");
        }
        cell_fall (delay_5x5) {
        values ("1.72, 1.77, 1.90, 2.06, 2.29", \
                "1.85, 1.89, 2.03, 2.20, 2.44", \
                "2.03, 2.08, 2.22, 2.41, 2.67", \
                "2.23, 2.28, 2.43, 2.63, 2.91", \
                "2.49, 2.54, 2.69, 2.90, 3.20");
        }
        rise_transition (delay_5x5) {
        values ("2.35, 2.36, 2.40, 2.51, 2.66", \
                "3.14, 3.16, 3.21, 3.30, 3.42", \
                "4.66, 4.68, 4.72, 4.80, 4.92", \
                "6.98, 6.99, 7.01, 7.07, 7.17", \
                "10.50, 10.50, 10.52, 10.56, 10.63");
        }
        fall_transition (delay_5x5) {
        values ("2.35, 2.37, 2.44, 2.53, 2.64", \
                "3.15, 3.17, 3.22, 3.31, 3.46", \
                "4.66, 4.67, 4.71, 4.79, 4.92", \
                "6.94, 6.95, 6.99, 7.04, 7.15", \
                "10.43, 10.44, 10.46, 10.50, 10.58");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4931.8;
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
  cell (ecl_tsdff) {
    area : 2217.6000;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 14641.3;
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
      capacitance : 4.59;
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
      capacitance : 4.59;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 18.88;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 18.88;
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
        values ("7.07, 7.34, 8.11, 9.16, 10.76", \
                "7.27, 7.53, 8.29, 9.30, 10.86", \
                "7.67, 7.94, 8.71, 9.70, 11.18", \
                "7.98, 8.26, 9.10, 10.17, 11.72", \
                "8.06, 8.39, 9.36, 10.57, 12.28");
        }
        cell_fall (delay_5x5) {
        values ("6.95, 7.21, 7.98, 9.03, 10.64", \
                "7.14, 7.40, 8.15, 9.17, 10.73", \
                "7.55, 7.81, 8.58, 9.57, 11.05", \
                "7.85, 8.14, 8.98, 10.05, 11.60", \
                "7.96, 8.29, 9.26, 10.48, 12.19");
        }
        rise_transition (delay_5x5) {
        values ("6.74, 7.21, 8.72, 10.84, 13.95", \
                "6.66, 7.10, 8.44, 10.41, 13.46", \
                "6.76, 7.07, 8.20, 9.90, 12.73", \
                "7.43, 7.75, 8.72, 10.14, 12.50", \
                "8.66, 9.00, 10.02, 11.47, 13.68");
        }
        fall_transition (delay_5x5) {
        values ("6.42, 6.89, 8.36, 10.52, 13.86", \
                "6.42, 6.84, 8.20, 10.24, 13.49", \
                "6.83, 7.16, 8.30, 10.12, 13.19", \
                "7.73, 8.06, 9.07, 10.55, 13.16", \
                "8.91, 9.25, 10.27, 11.67, 13.93");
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
        values ("6.95, 7.21, 7.98, 9.03, 10.64", \
                "7.14, 7.40, 8.15, 9.17, 10.73", \
                "7.55, 7.81, 8.58, 9.57, 11.05", \
                "7.85, 8.14, 8.98, 10.05, 11.60", \
                "7.96, 8.29, 9.26, 10.48, 12.19");
        }
        cell_fall (delay_5x5) {
        values ("7.07, 7.34, 8.11, 9.16, 10.76", \
                "7.27, 7.53, 8.29, 9.30, 10.86", \
                "7.67, 7.94, 8.71, 9.70, 11.18", \
                "7.98, 8.26, 9.10, 10.17, 11.72", \
                "8.06, 8.39, 9.36, 10.57, 12.28");
        }
        rise_transition (delay_5x5) {
        values ("6.42, 6.89, 8.36, 10.52, 13.86", \
                "6.42, 6.84, 8.20, 10.24, 13.49", \
                "6.83, 7.16, 8.30, 10.12, 13.19", \
                "7.73, 8.06, 9.07, 10.55, 13.16", \
                "8.91, 9.25, 10.27, 11.67, 13.93");
        }
        fall_transition (delay_5x5) {
        values ("6.74, 7.21, 8.72, 10.84, 13.95", \
                "6.66, 7.10, 8.44, 10.41, 13.46", \
                "6.76, 7.07, 8.20, 9.90, 12.73", \
                "7.43, 7.75, 8.72, 10.14, 12.50", \
                "8.66, 9.00, 10.02, 11.47, 13.68");
        }
      }
    }
  }
}
