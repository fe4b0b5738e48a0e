/* urchin-slices: ECL/CML cells for IHP SG13G2, slow corner (hbt_wcs, res_wcs), 125 C, VEE -2.70 V, VBIAS from ecl_biasref, -1.639..-1.635 V over the cells.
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
    cell_leakage_power : 6869.6;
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
        values ("2.92, 3.19, 4.37, 6.66, 10.19", \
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
        values ("2.92, 3.19, 4.37, 6.66, 10.19", \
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
    cell_leakage_power : 10051.8;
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
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("8.45, 8.72, 9.53, 10.63, 12.31", \
                "8.54, 8.79, 9.58, 10.65, 12.29", \
                "8.88, 9.13, 9.87, 10.87, 12.41", \
                "9.25, 9.52, 10.32, 11.36, 12.89", \
                "9.53, 9.84, 10.75, 11.91, 13.57");
        }
        cell_fall (delay_5x5) {
        values ("8.35, 8.62, 9.44, 10.54, 12.22", \
                "8.42, 8.68, 9.47, 10.55, 12.20", \
                "8.76, 9.01, 9.76, 10.76, 12.31", \
                "9.12, 9.40, 10.21, 11.25, 12.79", \
                "9.39, 9.70, 10.62, 11.79, 13.46");
        }
        rise_transition (delay_5x5) {
        values ("8.34, 8.87, 10.39, 12.50, 15.59", \
                "8.06, 8.55, 10.05, 12.11, 15.23", \
                "8.01, 8.44, 9.80, 11.76, 14.76", \
                "8.74, 9.07, 10.14, 11.76, 14.50", \
                "10.18, 10.50, 11.51, 12.94, 15.07");
        }
        fall_transition (delay_5x5) {
        values ("9.08, 9.60, 11.18, 13.31, 16.14", \
                "8.58, 9.13, 10.64, 12.72, 15.57", \
                "8.07, 8.49, 9.92, 11.91, 14.70", \
                "8.57, 8.94, 10.02, 11.67, 14.23", \
                "10.06, 10.41, 11.50, 12.98, 15.06");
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
                "9.12, 9.40, 10.21, 11.25, 12.79", \
                "9.39, 9.70, 10.62, 11.79, 13.46");
        }
        cell_fall (delay_5x5) {
        values ("8.45, 8.72, 9.53, 10.63, 12.31", \
                "8.54, 8.79, 9.58, 10.65, 12.29", \
                "8.88, 9.13, 9.87, 10.87, 12.41", \
                "9.25, 9.52, 10.32, 11.36, 12.89", \
                "9.53, 9.84, 10.75, 11.91, 13.57");
        }
        rise_transition (delay_5x5) {
        values ("9.08, 9.60, 11.18, 13.31, 16.14", \
                "8.58, 9.13, 10.64, 12.72, 15.57", \
                "8.07, 8.49, 9.92, 11.91, 14.70", \
                "8.57, 8.94, 10.02, 11.67, 14.23", \
                "10.06, 10.41, 11.50, 12.98, 15.06");
        }
        fall_transition (delay_5x5) {
        values ("8.34, 8.87, 10.39, 12.50, 15.59", \
                "8.06, 8.55, 10.05, 12.11, 15.23", \
                "8.01, 8.44, 9.80, 11.76, 14.76", \
                "8.74, 9.07, 10.14, 11.76, 14.50", \
                "10.18, 10.50, 11.51, 12.94, 15.07");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 25221.2;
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
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
        values ("21.46, 21.73, 22.54, 23.61, 25.23", \
                "21.47, 21.74, 22.55, 23.62, 25.23", \
                "21.62, 21.89, 22.69, 23.75, 25.35", \
                "21.90, 22.16, 22.95, 23.99, 25.58", \
                "22.12, 22.39, 23.19, 24.24, 25.82");
        }
        cell_fall (delay_5x5) {
        values ("21.33, 21.60, 22.43, 23.51, 25.14", \
                "21.34, 21.62, 22.43, 23.51, 25.13", \
                "21.49, 21.76, 22.57, 23.64, 25.26", \
                "21.76, 22.03, 22.83, 23.89, 25.49", \
                "21.99, 22.26, 23.07, 24.14, 25.74");
        }
        rise_transition (delay_5x5) {
        values ("10.08, 10.57, 12.11, 14.26, 17.43", \
                "10.10, 10.53, 12.07, 14.21, 17.38", \
                "9.94, 10.44, 11.97, 14.12, 14.79", \
                "9.85, 10.33, 11.83, 12.90, 14.58", \
                "9.95, 10.40, 11.83, 12.84, 14.45");
        }
        fall_transition (delay_5x5) {
        values ("9.92, 10.42, 11.98, 14.14, 17.35", \
                "9.87, 10.37, 11.64, 13.14, 14.87", \
                "9.80, 10.24, 11.51, 13.01, 17.24", \
                "9.67, 10.10, 11.33, 13.87, 17.09", \
                "9.74, 10.15, 11.33, 13.77, 16.93");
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
        values ("21.33, 21.60, 22.43, 23.51, 25.14", \
                "21.34, 21.62, 22.43, 23.51, 25.13", \
                "21.49, 21.76, 22.57, 23.64, 25.26", \
                "21.76, 22.03, 22.83, 23.89, 25.49", \
                "21.99, 22.26, 23.07, 24.14, 25.74");
        }
        cell_fall (delay_5x5) {
        values ("21.46, 21.73, 22.54, 23.61, 25.23", \
                "21.47, 21.74, 22.55, 23.62, 25.23", \
                "21.62, 21.89, 22.69, 23.75, 25.35", \
                "21.90, 22.16, 22.95, 23.99, 25.58", \
                "22.12, 22.39, 23.19, 24.24, 25.82");
        }
        rise_transition (delay_5x5) {
        values ("9.92, 10.42, 11.98, 14.14, 17.35", \
                "9.87, 10.37, 11.64, 13.14, 14.87", \
                "9.80, 10.24, 11.51, 13.01, 17.24", \
                "9.67, 10.10, 11.33, 13.87, 17.09", \
                "9.74, 10.15, 11.33, 13.77, 16.93");
        }
        fall_transition (delay_5x5) {
        values ("10.08, 10.57, 12.11, 14.26, 17.43", \
                "10.10, 10.53, 12.07, 14.21, 17.38", \
                "9.94, 10.44, 11.97, 14.12, 14.79", \
                "9.85, 10.33, 11.83, 12.90, 14.58", \
                "9.95, 10.40, 11.83, 12.84, 14.45");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5052.0;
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
      capacitance : 4.21;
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
      capacitance : 4.21;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.78;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.78;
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
        values ("6.43, 6.68, 7.46, 8.57, 10.36", \
                "6.52, 6.77, 7.52, 8.56, 10.26", \
                "6.66, 6.92, 7.71, 8.75, 10.31", \
                "6.55, 6.85, 7.73, 8.86, 10.50", \
                "6.05, 6.41, 7.45, 8.74, 10.55");
        }
        cell_fall (delay_5x5) {
        values ("6.37, 6.62, 7.40, 8.51, 10.29", \
                "6.46, 6.71, 7.46, 8.50, 10.18", \
                "6.59, 6.86, 7.65, 8.69, 10.25", \
                "6.48, 6.79, 7.67, 8.80, 10.44", \
                "6.00, 6.36, 7.40, 8.69, 10.51");
        }
        rise_transition (delay_5x5) {
        values ("6.54, 7.15, 8.92, 11.27, 14.74", \
                "6.38, 6.96, 8.75, 11.09, 14.57", \
                "6.69, 7.11, 8.61, 10.91, 14.37", \
                "7.80, 8.21, 9.47, 11.25, 14.36", \
                "9.49, 9.91, 11.20, 12.96, 15.64");
        }
        fall_transition (delay_5x5) {
        values ("6.48, 7.10, 8.88, 11.24, 14.73", \
                "6.34, 6.92, 8.71, 11.06, 14.54", \
                "6.68, 7.10, 8.59, 10.88, 14.36", \
                "7.80, 8.21, 9.46, 11.24, 14.35", \
                "9.50, 9.93, 11.21, 12.96, 15.64");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.20, 4.44, 5.20, 6.32, 8.17", \
                "4.56, 4.80, 5.52, 6.52, 8.22", \
                "5.07, 5.34, 6.11, 7.14, 8.67", \
                "5.62, 5.91, 6.76, 7.84, 9.42", \
                "6.14, 6.47, 7.43, 8.63, 10.33");
        }
        cell_fall (delay_5x5) {
        values ("4.06, 4.31, 5.04, 6.15, 7.97", \
                "4.36, 4.61, 5.33, 6.31, 7.97", \
                "4.73, 5.00, 5.77, 6.80, 8.33", \
                "5.07, 5.37, 6.21, 7.30, 8.87", \
                "5.31, 5.64, 6.59, 7.79, 9.48");
        }
        rise_transition (delay_5x5) {
        values ("6.31, 6.94, 8.74, 11.09, 14.56", \
                "6.42, 7.01, 8.81, 11.12, 14.51", \
                "7.28, 7.65, 9.10, 11.38, 14.68", \
                "9.21, 9.54, 10.64, 12.24, 15.28", \
                "12.26, 12.53, 13.42, 14.78, 17.01");
        }
        fall_transition (delay_5x5) {
        values ("6.20, 6.85, 8.68, 11.07, 14.57", \
                "6.33, 6.92, 8.75, 11.09, 14.52", \
                "7.31, 7.67, 9.03, 11.30, 14.59", \
                "9.18, 9.51, 10.56, 12.12, 14.93", \
                "12.12, 12.37, 13.22, 14.50, 16.52");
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
        values ("6.37, 6.62, 7.40, 8.51, 10.29", \
                "6.46, 6.71, 7.46, 8.50, 10.18", \
                "6.59, 6.86, 7.65, 8.69, 10.25", \
                "6.48, 6.79, 7.67, 8.80, 10.44", \
                "6.00, 6.36, 7.40, 8.69, 10.51");
        }
        cell_fall (delay_5x5) {
        values ("6.43, 6.68, 7.46, 8.57, 10.36", \
                "6.52, 6.77, 7.52, 8.56, 10.26", \
                "6.66, 6.92, 7.71, 8.75, 10.31", \
                "6.55, 6.85, 7.73, 8.86, 10.50", \
                "6.05, 6.41, 7.45, 8.74, 10.55");
        }
        rise_transition (delay_5x5) {
        values ("6.48, 7.10, 8.88, 11.24, 14.73", \
                "6.34, 6.92, 8.71, 11.06, 14.54", \
                "6.68, 7.10, 8.59, 10.88, 14.36", \
                "7.80, 8.21, 9.46, 11.24, 14.35", \
                "9.50, 9.93, 11.21, 12.96, 15.64");
        }
        fall_transition (delay_5x5) {
        values ("6.54, 7.15, 8.92, 11.27, 14.74", \
                "6.38, 6.96, 8.75, 11.09, 14.57", \
                "6.69, 7.11, 8.61, 10.91, 14.37", \
                "7.80, 8.21, 9.47, 11.25, 14.36", \
                "9.49, 9.91, 11.20, 12.96, 15.64");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.06, 4.31, 5.04, 6.15, 7.97", \
                "4.36, 4.61, 5.33, 6.31, 7.97", \
                "4.73, 5.00, 5.77, 6.80, 8.33", \
                "5.07, 5.37, 6.21, 7.30, 8.87", \
                "5.31, 5.64, 6.59, 7.79, 9.48");
        }
        cell_fall (delay_5x5) {
        values ("4.20, 4.44, 5.20, 6.32, 8.17", \
                "4.56, 4.80, 5.52, 6.52, 8.22", \
                "5.07, 5.34, 6.11, 7.14, 8.67", \
                "5.62, 5.91, 6.76, 7.84, 9.42", \
                "6.14, 6.47, 7.43, 8.63, 10.33");
        }
        rise_transition (delay_5x5) {
        values ("6.20, 6.85, 8.68, 11.07, 14.57", \
                "6.33, 6.92, 8.75, 11.09, 14.52", \
                "7.31, 7.67, 9.03, 11.30, 14.59", \
                "9.18, 9.51, 10.56, 12.12, 14.93", \
                "12.12, 12.37, 13.22, 14.50, 16.52");
        }
        fall_transition (delay_5x5) {
        values ("6.31, 6.94, 8.74, 11.09, 14.56", \
                "6.42, 7.01, 8.81, 11.12, 14.51", \
                "7.28, 7.65, 9.10, 11.38, 14.68", \
                "9.21, 9.54, 10.64, 12.24, 15.28", \
                "12.26, 12.53, 13.42, 14.78, 17.01");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5051.4;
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
      capacitance : 4.89;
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
      capacitance : 4.89;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.36;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.36;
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
        values ("6.37, 6.62, 7.42, 8.54, 10.32", \
                "6.45, 6.70, 7.45, 8.50, 10.20", \
                "6.57, 6.83, 7.63, 8.66, 10.23", \
                "6.43, 6.74, 7.63, 8.76, 10.40", \
                "5.90, 6.27, 7.32, 8.62, 10.44");
        }
        cell_fall (delay_5x5) {
        values ("6.30, 6.55, 7.34, 8.45, 10.23", \
                "6.37, 6.62, 7.37, 8.42, 10.11", \
                "6.48, 6.75, 7.55, 8.59, 10.15", \
                "6.35, 6.66, 7.55, 8.68, 10.33", \
                "5.83, 6.19, 7.25, 8.55, 10.38");
        }
        rise_transition (delay_5x5) {
        values ("6.44, 7.06, 8.84, 11.20, 14.68", \
                "6.27, 6.85, 8.65, 11.00, 14.48", \
                "6.57, 7.00, 8.50, 10.80, 14.27", \
                "7.69, 8.10, 9.36, 11.14, 14.25", \
                "9.38, 9.80, 11.09, 12.85, 15.54");
        }
        fall_transition (delay_5x5) {
        values ("6.38, 6.99, 8.78, 11.15, 14.64", \
                "6.22, 6.80, 8.59, 10.95, 14.44", \
                "6.57, 6.99, 8.46, 10.76, 14.24", \
                "7.69, 8.10, 9.35, 11.12, 14.22", \
                "9.39, 9.82, 11.10, 12.84, 15.54");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("4.17, 4.41, 5.18, 6.31, 8.14", \
                "4.52, 4.77, 5.50, 6.50, 8.19", \
                "5.02, 5.29, 6.07, 7.10, 8.64", \
                "5.55, 5.85, 6.70, 7.79, 9.38", \
                "6.07, 6.40, 7.36, 8.57, 10.28");
        }
        cell_fall (delay_5x5) {
        values ("4.04, 4.28, 5.02, 6.13, 7.94", \
                "4.32, 4.57, 5.30, 6.29, 7.95", \
                "4.68, 4.95, 5.73, 6.76, 8.30", \
                "5.01, 5.31, 6.16, 7.24, 8.82", \
                "5.23, 5.57, 6.52, 7.72, 9.42");
        }
        rise_transition (delay_5x5) {
        values ("6.22, 6.84, 8.63, 10.98, 14.45", \
                "6.33, 6.92, 8.70, 11.01, 14.41", \
                "7.22, 7.59, 9.01, 11.27, 14.57", \
                "9.15, 9.48, 10.56, 12.16, 15.18", \
                "12.20, 12.48, 13.37, 14.71, 16.94");
        }
        fall_transition (delay_5x5) {
        values ("6.09, 6.74, 8.57, 10.95, 14.45", \
                "6.24, 6.82, 8.63, 10.97, 14.40", \
                "7.26, 7.61, 8.95, 11.19, 14.47", \
                "9.11, 9.44, 10.50, 12.05, 14.82", \
                "12.05, 12.31, 13.16, 14.42, 16.44");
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
                "6.37, 6.62, 7.37, 8.42, 10.11", \
                "6.48, 6.75, 7.55, 8.59, 10.15", \
                "6.35, 6.66, 7.55, 8.68, 10.33", \
                "5.83, 6.19, 7.25, 8.55, 10.38");
        }
        cell_fall (delay_5x5) {
        values ("6.37, 6.62, 7.42, 8.54, 10.32", \
                "6.45, 6.70, 7.45, 8.50, 10.20", \
                "6.57, 6.83, 7.63, 8.66, 10.23", \
                "6.43, 6.74, 7.63, 8.76, 10.40", \
                "5.90, 6.27, 7.32, 8.62, 10.44");
        }
        rise_transition (delay_5x5) {
        values ("6.38, 6.99, 8.78, 11.15, 14.64", \
                "6.22, 6.80, 8.59, 10.95, 14.44", \
                "6.57, 6.99, 8.46, 10.76, 14.24", \
                "7.69, 8.10, 9.35, 11.12, 14.22", \
                "9.39, 9.82, 11.10, 12.84, 15.54");
        }
        fall_transition (delay_5x5) {
        values ("6.44, 7.06, 8.84, 11.20, 14.68", \
                "6.27, 6.85, 8.65, 11.00, 14.48", \
                "6.57, 7.00, 8.50, 10.80, 14.27", \
                "7.69, 8.10, 9.36, 11.14, 14.25", \
                "9.38, 9.80, 11.09, 12.85, 15.54");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("4.04, 4.28, 5.02, 6.13, 7.94", \
                "4.32, 4.57, 5.30, 6.29, 7.95", \
                "4.68, 4.95, 5.73, 6.76, 8.30", \
                "5.01, 5.31, 6.16, 7.24, 8.82", \
                "5.23, 5.57, 6.52, 7.72, 9.42");
        }
        cell_fall (delay_5x5) {
        values ("4.17, 4.41, 5.18, 6.31, 8.14", \
                "4.52, 4.77, 5.50, 6.50, 8.19", \
                "5.02, 5.29, 6.07, 7.10, 8.64", \
                "5.55, 5.85, 6.70, 7.79, 9.38", \
                "6.07, 6.40, 7.36, 8.57, 10.28");
        }
        rise_transition (delay_5x5) {
        values ("6.09, 6.74, 8.57, 10.95, 14.45", \
                "6.24, 6.82, 8.63, 10.97, 14.40", \
                "7.26, 7.61, 8.95, 11.19, 14.47", \
                "9.11, 9.44, 10.50, 12.05, 14.82", \
                "12.05, 12.31, 13.16, 14.42, 16.44");
        }
        fall_transition (delay_5x5) {
        values ("6.22, 6.84, 8.63, 10.98, 14.45", \
                "6.33, 6.92, 8.70, 11.01, 14.41", \
                "7.22, 7.59, 9.01, 11.27, 14.57", \
                "9.15, 9.48, 10.56, 12.16, 15.18", \
                "12.20, 12.48, 13.37, 14.71, 16.94");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10051.8;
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
      capacitance : 5.43;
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
      capacitance : 5.43;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.10;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 11.10;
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
        values ("7.07, 7.34, 8.15, 9.25, 10.95", \
                "7.20, 7.46, 8.24, 9.30, 10.95", \
                "7.52, 7.79, 8.57, 9.60, 11.15", \
                "7.71, 8.01, 8.87, 9.98, 11.60", \
                "7.61, 7.96, 8.98, 10.26, 12.09");
        }
        cell_fall (delay_5x5) {
        values ("7.16, 7.43, 8.24, 9.34, 11.05", \
                "7.28, 7.54, 8.32, 9.39, 11.05", \
                "7.61, 7.88, 8.66, 9.68, 11.23", \
                "7.81, 8.11, 8.97, 10.08, 11.70", \
                "7.74, 8.09, 9.10, 10.38, 12.21");
        }
        rise_transition (delay_5x5) {
        values ("6.56, 7.03, 8.50, 10.60, 13.91", \
                "6.55, 6.97, 8.34, 10.36, 13.64", \
                "7.04, 7.36, 8.52, 10.39, 13.55", \
                "8.18, 8.50, 9.52, 11.07, 13.86", \
                "9.82, 10.20, 11.30, 12.82, 15.35");
        }
        fall_transition (delay_5x5) {
        values ("6.75, 7.25, 8.81, 10.92, 14.00", \
                "6.54, 7.02, 8.42, 10.42, 13.47", \
                "6.69, 7.05, 8.16, 9.91, 12.80", \
                "7.75, 8.04, 8.98, 10.39, 12.78", \
                "9.53, 9.85, 10.87, 12.30, 14.46");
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
        values ("7.16, 7.43, 8.24, 9.34, 11.05", \
                "7.28, 7.54, 8.32, 9.39, 11.05", \
                "7.61, 7.88, 8.66, 9.68, 11.23", \
                "7.81, 8.11, 8.97, 10.08, 11.70", \
                "7.74, 8.09, 9.10, 10.38, 12.21");
        }
        cell_fall (delay_5x5) {
        values ("7.07, 7.34, 8.15, 9.25, 10.95", \
                "7.20, 7.46, 8.24, 9.30, 10.95", \
                "7.52, 7.79, 8.57, 9.60, 11.15", \
                "7.71, 8.01, 8.87, 9.98, 11.60", \
                "7.61, 7.96, 8.98, 10.26, 12.09");
        }
        rise_transition (delay_5x5) {
        values ("6.75, 7.25, 8.81, 10.92, 14.00", \
                "6.54, 7.02, 8.42, 10.42, 13.47", \
                "6.69, 7.05, 8.16, 9.91, 12.80", \
                "7.75, 8.04, 8.98, 10.39, 12.78", \
                "9.53, 9.85, 10.87, 12.30, 14.46");
        }
        fall_transition (delay_5x5) {
        values ("6.56, 7.03, 8.50, 10.60, 13.91", \
                "6.55, 6.97, 8.34, 10.36, 13.64", \
                "7.04, 7.36, 8.52, 10.39, 13.55", \
                "8.18, 8.50, 9.52, 11.07, 13.86", \
                "9.82, 10.20, 11.30, 12.82, 15.35");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 19987.6;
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
      capacitance : 12.58;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 12.58;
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
        values ("1.73, 1.77, 1.91, 2.07, 2.30", \
                "1.85, 1.90, 2.03, 2.21, 2.45", \
                "2.04, 2.08, 2.23, 2.42, 2.68", \
                "2.24, 2.29, 2.44, 2.64, 2.93", \
                "2.50, 2.56, 2.71, 2.91, 3.21");
        }
        cell_fall (delay_5x5) {
        values ("1.52, 1.56, 1.69, 1.86, 2.09", \
                "1.53, 1.58, 1.72, 1.89, 2.14", \
                "1.50, 1.55, 1.69, 1.88, 2.15", \
                "1.39, 1.44, 1.59, 1.79, 2.07", \
                "1.18, 1.23, 1.38, 1.59, 1.89");
        }
        rise_transition (delay_5x5) {
        values ("2.36, 2.38, 2.45, 2.54, 2.65", \
                "3.17, 3.18, 3.24, 3.32, 3.47", \
                "4.69, 4.71, 4.75, 4.82, 4.95", \
                "7.01, 7.02, 7.05, 7.10, 7.21", \
                "10.54, 10.55, 10.57, 10.61, 10.68");
        }
        fall_transition (delay_5x5) {
        values ("2.36, 2.37, 2.41, 2.52, 2.67", \
                "3.16, 3.18, 3.23, 3.31, 3.44", \
                "4.70, 4.71, 4.76, 4.83, 4.95", \
                "7.04, 7.05, 7.08, 7.14, 7.24", \
                "10.61, 10.61, 10.63, 10.67, 10.74");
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
                "1.53, 1.58, 1.72, 1.89, 2.14", \
                "1.50, 1.55, 1.69, 1.88, 2.15", \
                "1.39, 1.44, 1.59, 1.79, 2.07", \
                "1.18, 1.23, 1.38, 1.59, 1.89");
        }
        cell_fall (delay_5x5) {
        values ("1.73, 1.77, 1.91, 2.07, 2.30", \
                "1.85, 1.90, 2.03, 2.21, 2.45", \
                "2.04, 2.08, 2.23, 2.42, 2.68", \
                "2.24, 2.29, 2.44, 2.64, 2.93", \
                "2.50, 2.56, 2.71, 2.91, 3.21");
        }
        rise_transition (delay_5x5) {
        values ("2.36, 2.37, 2.41, 2.52, 2.67", \
                "3.16, 3.18, 3.23, 3.31, 3.44", \
                "4.70, 4.71, 4.76, 4.83, 4.95", \
                "7.04, 7.05, 7.08, 7.14, 7.24", \
                "10.61, 10.61, 10.63, 10.67, 10.74");
        }
        fall_transition (delay_5x5) {
        values ("2.36, 2.38, 2.45, 2.54, 2.65", \
                "3.17, 3.18, 3.24, 3.32, 3.47", \
                "4.69, 4.71, 4.75, 4.82, 4.95", \
                "7.01, 7.02, 7.05, 7.10, 7.21", \
                "10.54, 10.55, 10.57, 10.61, 10.68");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5053.3;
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
    cell_leakage_power : 15003.4;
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
      capacitance : 4.72;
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
      capacitance : 4.72;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 18.97;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 18.97;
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
        values ("7.07, 7.33, 8.11, 9.16, 10.76", \
                "7.26, 7.52, 8.28, 9.29, 10.85", \
                "7.64, 7.90, 8.68, 9.67, 11.16", \
                "7.91, 8.20, 9.04, 10.11, 11.67", \
                "7.97, 8.31, 9.28, 10.49, 12.20");
        }
        cell_fall (delay_5x5) {
        values ("6.92, 7.18, 7.96, 9.00, 10.61", \
                "7.11, 7.36, 8.12, 9.13, 10.70", \
                "7.49, 7.75, 8.52, 9.52, 11.00", \
                "7.76, 8.05, 8.89, 9.96, 11.52", \
                "7.81, 8.15, 9.13, 10.35, 12.07");
        }
        rise_transition (delay_5x5) {
        values ("6.73, 7.21, 8.72, 10.84, 13.94", \
                "6.66, 7.10, 8.45, 10.41, 13.46", \
                "6.77, 7.12, 8.23, 9.93, 12.75", \
                "7.50, 7.79, 8.78, 10.20, 12.56", \
                "8.75, 9.09, 10.12, 11.57, 13.79");
        }
        fall_transition (delay_5x5) {
        values ("6.40, 6.87, 8.34, 10.48, 13.83", \
                "6.40, 6.81, 8.18, 10.21, 13.46", \
                "6.81, 7.14, 8.28, 10.10, 13.16", \
                "7.71, 8.02, 9.04, 10.52, 13.11", \
                "8.88, 9.21, 10.23, 11.64, 13.88");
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
        values ("6.92, 7.18, 7.96, 9.00, 10.61", \
                "7.11, 7.36, 8.12, 9.13, 10.70", \
                "7.49, 7.75, 8.52, 9.52, 11.00", \
                "7.76, 8.05, 8.89, 9.96, 11.52", \
                "7.81, 8.15, 9.13, 10.35, 12.07");
        }
        cell_fall (delay_5x5) {
        values ("7.07, 7.33, 8.11, 9.16, 10.76", \
                "7.26, 7.52, 8.28, 9.29, 10.85", \
                "7.64, 7.90, 8.68, 9.67, 11.16", \
                "7.91, 8.20, 9.04, 10.11, 11.67", \
                "7.97, 8.31, 9.28, 10.49, 12.20");
        }
        rise_transition (delay_5x5) {
        values ("6.40, 6.87, 8.34, 10.48, 13.83", \
                "6.40, 6.81, 8.18, 10.21, 13.46", \
                "6.81, 7.14, 8.28, 10.10, 13.16", \
                "7.71, 8.02, 9.04, 10.52, 13.11", \
                "8.88, 9.21, 10.23, 11.64, 13.88");
        }
        fall_transition (delay_5x5) {
        values ("6.73, 7.21, 8.72, 10.84, 13.94", \
                "6.66, 7.10, 8.45, 10.41, 13.46", \
                "6.77, 7.12, 8.23, 9.93, 12.75", \
                "7.50, 7.79, 8.78, 10.20, 12.56", \
                "8.75, 9.09, 10.12, 11.57, 13.79");
        }
      }
    }
  }
}
