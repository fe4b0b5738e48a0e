/* urchin-slices: ECL/CML cells for IHP SG13G2, typ corner (hbt_typ, res_typ), 27 C, VEE -2.70 V, ideal VBIAS.
   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by
   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the
   difference, transitions 20..80 % of the differential swing. */
library (urchin_slices_typ_2p70V_27C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1uW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 2.70;
  operating_conditions (urchin_slices_typ_2p70V_27C) {
    process : 1;
    temperature : 27;
    voltage : 2.70;
    tree_type : balanced_tree;
  }
  default_operating_conditions : urchin_slices_typ_2p70V_27C;
  voltage_map (GND, 0.0);
  voltage_map (VEE, -2.70);
  voltage_map (VBIAS, -1.57);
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
    cell_leakage_power : 6192.7;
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
    cell_leakage_power : 5111.6;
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
      capacitance : 5.59;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.59;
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
        values ("0.42, 0.56, 0.97, 1.54, 2.35", \
                "0.43, 0.55, 0.94, 1.49, 2.35", \
                "0.44, 0.56, 0.93, 1.44, 2.26", \
                "0.44, 0.57, 0.93, 1.42, 2.19", \
                "0.46, 0.58, 0.94, 1.43, 2.17");
        }
        cell_fall (delay_5x5) {
        values ("0.41, 0.54, 0.96, 1.53, 2.34", \
                "0.41, 0.53, 0.92, 1.47, 2.33", \
                "0.40, 0.52, 0.89, 1.41, 2.22", \
                "0.39, 0.51, 0.88, 1.37, 2.14", \
                "0.38, 0.50, 0.86, 1.35, 2.09");
        }
        rise_transition (delay_5x5) {
        values ("3.96, 3.97, 4.09, 4.55, 5.91", \
                "5.98, 5.98, 6.02, 6.23, 6.98", \
                "10.01, 10.01, 10.01, 10.08, 10.36", \
                "16.00, 16.00, 16.01, 16.04, 16.14", \
                "24.98, 24.98, 24.98, 24.99, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.96, 3.97, 4.09, 4.55, 5.92", \
                "5.98, 5.98, 6.02, 6.23, 6.98", \
                "10.00, 10.00, 10.01, 10.08, 10.36", \
                "16.00, 16.00, 16.01, 16.04, 16.14", \
                "24.99, 24.98, 24.99, 25.00, 25.03");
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
        values ("0.41, 0.54, 0.96, 1.53, 2.34", \
                "0.41, 0.53, 0.92, 1.47, 2.33", \
                "0.40, 0.52, 0.89, 1.41, 2.22", \
                "0.39, 0.51, 0.88, 1.37, 2.14", \
                "0.38, 0.50, 0.86, 1.35, 2.09");
        }
        cell_fall (delay_5x5) {
        values ("0.42, 0.56, 0.97, 1.54, 2.35", \
                "0.43, 0.55, 0.94, 1.49, 2.35", \
                "0.44, 0.56, 0.93, 1.44, 2.26", \
                "0.44, 0.57, 0.93, 1.42, 2.19", \
                "0.46, 0.58, 0.94, 1.43, 2.17");
        }
        rise_transition (delay_5x5) {
        values ("3.96, 3.97, 4.09, 4.55, 5.92", \
                "5.98, 5.98, 6.02, 6.23, 6.98", \
                "10.00, 10.00, 10.01, 10.08, 10.36", \
                "16.00, 16.00, 16.01, 16.04, 16.14", \
                "24.99, 24.98, 24.99, 25.00, 25.03");
        }
        fall_transition (delay_5x5) {
        values ("3.96, 3.97, 4.09, 4.55, 5.91", \
                "5.98, 5.98, 6.02, 6.23, 6.98", \
                "10.01, 10.01, 10.01, 10.08, 10.36", \
                "16.00, 16.00, 16.01, 16.04, 16.14", \
                "24.98, 24.98, 24.98, 24.99, 25.03");
        }
      }
    }
  }
  cell (ecl_databuf) {
    area : 411.2640;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5147.0;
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
      capacitance : 7.52;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.52;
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
        values ("1.92, 2.17, 2.89, 3.77, 5.24", \
                "2.08, 2.35, 3.11, 4.07, 5.49", \
                "2.30, 2.61, 3.45, 4.47, 5.97", \
                "2.51, 2.86, 3.79, 4.92, 6.50", \
                "2.74, 3.11, 4.15, 5.41, 7.12");
        }
        cell_fall (delay_5x5) {
        values ("1.75, 2.01, 2.74, 3.64, 5.07", \
                "1.83, 2.10, 2.87, 3.84, 5.28", \
                "1.90, 2.21, 3.05, 4.07, 5.58", \
                "1.88, 2.22, 3.16, 4.28, 5.86", \
                "1.76, 2.13, 3.16, 4.42, 6.13");
        }
        rise_transition (delay_5x5) {
        values ("2.48, 2.67, 3.68, 5.87, 9.17", \
                "3.15, 3.40, 4.27, 6.04, 9.27", \
                "4.42, 4.67, 5.56, 6.98, 9.70", \
                "6.43, 6.63, 7.44, 8.77, 11.07", \
                "9.53, 9.70, 10.36, 11.51, 13.60");
        }
        fall_transition (delay_5x5) {
        values ("2.58, 2.83, 3.81, 5.94, 9.21", \
                "3.27, 3.52, 4.44, 6.15, 9.34", \
                "4.53, 4.78, 5.70, 7.19, 9.82", \
                "6.51, 6.73, 7.54, 8.93, 11.30", \
                "9.62, 9.79, 10.46, 11.64, 13.79");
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
        values ("1.75, 2.01, 2.74, 3.64, 5.07", \
                "1.83, 2.10, 2.87, 3.84, 5.28", \
                "1.90, 2.21, 3.05, 4.07, 5.58", \
                "1.88, 2.22, 3.16, 4.28, 5.86", \
                "1.76, 2.13, 3.16, 4.42, 6.13");
        }
        cell_fall (delay_5x5) {
        values ("1.92, 2.17, 2.89, 3.77, 5.24", \
                "2.08, 2.35, 3.11, 4.07, 5.49", \
                "2.30, 2.61, 3.45, 4.47, 5.97", \
                "2.51, 2.86, 3.79, 4.92, 6.50", \
                "2.74, 3.11, 4.15, 5.41, 7.12");
        }
        rise_transition (delay_5x5) {
        values ("2.58, 2.83, 3.81, 5.94, 9.21", \
                "3.27, 3.52, 4.44, 6.15, 9.34", \
                "4.53, 4.78, 5.70, 7.19, 9.82", \
                "6.51, 6.73, 7.54, 8.93, 11.30", \
                "9.62, 9.79, 10.46, 11.64, 13.79");
        }
        fall_transition (delay_5x5) {
        values ("2.48, 2.67, 3.68, 5.87, 9.17", \
                "3.15, 3.40, 4.27, 6.04, 9.27", \
                "4.42, 4.67, 5.56, 6.98, 9.70", \
                "6.43, 6.63, 7.44, 8.77, 11.07", \
                "9.53, 9.70, 10.36, 11.51, 13.60");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10938.0;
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
      capacitance : 7.82;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.82;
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
        values ("6.24, 6.48, 7.22, 8.26, 9.91", \
                "6.46, 6.68, 7.38, 8.36, 9.97", \
                "6.89, 7.13, 7.83, 8.77, 10.22", \
                "7.28, 7.53, 8.29, 9.29, 10.77", \
                "7.60, 7.90, 8.77, 9.87, 11.45");
        }
        cell_fall (delay_5x5) {
        values ("6.18, 6.42, 7.17, 8.23, 9.89", \
                "6.39, 6.62, 7.32, 8.32, 9.94", \
                "6.82, 7.06, 7.77, 8.72, 10.18", \
                "7.20, 7.46, 8.23, 9.23, 10.72", \
                "7.51, 7.81, 8.69, 9.80, 11.38");
        }
        rise_transition (delay_5x5) {
        values ("6.84, 7.41, 8.99, 11.11, 14.17", \
                "6.60, 7.14, 8.77, 10.90, 13.96", \
                "6.61, 7.06, 8.55, 10.68, 13.73", \
                "7.34, 7.69, 8.85, 10.50, 13.35", \
                "8.53, 8.86, 9.90, 11.36, 13.68");
        }
        fall_transition (delay_5x5) {
        values ("7.39, 7.98, 9.63, 11.74, 14.55", \
                "6.94, 7.54, 9.18, 11.23, 14.03", \
                "6.55, 6.99, 8.55, 10.66, 13.52", \
                "7.26, 7.61, 8.80, 10.43, 13.20", \
                "8.51, 8.88, 9.98, 11.51, 13.86");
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
        values ("6.18, 6.42, 7.17, 8.23, 9.89", \
                "6.39, 6.62, 7.32, 8.32, 9.94", \
                "6.82, 7.06, 7.77, 8.72, 10.18", \
                "7.20, 7.46, 8.23, 9.23, 10.72", \
                "7.51, 7.81, 8.69, 9.80, 11.38");
        }
        cell_fall (delay_5x5) {
        values ("6.24, 6.48, 7.22, 8.26, 9.91", \
                "6.46, 6.68, 7.38, 8.36, 9.97", \
                "6.89, 7.13, 7.83, 8.77, 10.22", \
                "7.28, 7.53, 8.29, 9.29, 10.77", \
                "7.60, 7.90, 8.77, 9.87, 11.45");
        }
        rise_transition (delay_5x5) {
        values ("7.39, 7.98, 9.63, 11.74, 14.55", \
                "6.94, 7.54, 9.18, 11.23, 14.03", \
                "6.55, 6.99, 8.55, 10.66, 13.52", \
                "7.26, 7.61, 8.80, 10.43, 13.20", \
                "8.51, 8.88, 9.98, 11.51, 13.86");
        }
        fall_transition (delay_5x5) {
        values ("6.84, 7.41, 8.99, 11.11, 14.17", \
                "6.60, 7.14, 8.77, 10.90, 13.96", \
                "6.61, 7.06, 8.55, 10.68, 13.73", \
                "7.34, 7.69, 8.85, 10.50, 13.35", \
                "8.53, 8.86, 9.90, 11.36, 13.68");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 26883.6;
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
      capacitance : 7.94;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.94;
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
        values ("16.22, 16.46, 17.17, 18.13, 19.63", \
                "16.33, 16.56, 17.27, 18.23, 19.73", \
                "16.60, 16.84, 17.54, 18.50, 19.99", \
                "16.88, 17.11, 17.82, 18.78, 20.27", \
                "17.10, 17.34, 18.06, 19.01, 20.49");
        }
        cell_fall (delay_5x5) {
        values ("16.12, 16.36, 17.08, 18.06, 19.57", \
                "16.22, 16.47, 17.19, 18.16, 19.67", \
                "16.50, 16.74, 17.46, 18.43, 19.93", \
                "16.78, 17.02, 17.74, 18.71, 20.21", \
                "16.99, 17.24, 17.96, 18.94, 20.44");
        }
        rise_transition (delay_5x5) {
        values ("7.69, 8.18, 9.76, 11.70, 14.14", \
                "7.72, 8.22, 9.74, 11.68, 14.11", \
                "7.68, 8.18, 9.70, 11.64, 14.06", \
                "7.67, 8.15, 9.66, 11.59, 14.00", \
                "7.73, 8.21, 9.72, 11.58, 13.97");
        }
        fall_transition (delay_5x5) {
        values ("7.62, 8.13, 9.66, 11.85, 15.05", \
                "7.53, 8.04, 9.63, 11.84, 15.04", \
                "7.49, 8.00, 9.60, 11.82, 15.04", \
                "7.52, 8.02, 9.60, 11.81, 15.03", \
                "7.63, 8.11, 9.59, 11.79, 15.03");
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
        values ("16.12, 16.36, 17.08, 18.06, 19.57", \
                "16.22, 16.47, 17.19, 18.16, 19.67", \
                "16.50, 16.74, 17.46, 18.43, 19.93", \
                "16.78, 17.02, 17.74, 18.71, 20.21", \
                "16.99, 17.24, 17.96, 18.94, 20.44");
        }
        cell_fall (delay_5x5) {
        values ("16.22, 16.46, 17.17, 18.13, 19.63", \
                "16.33, 16.56, 17.27, 18.23, 19.73", \
                "16.60, 16.84, 17.54, 18.50, 19.99", \
                "16.88, 17.11, 17.82, 18.78, 20.27", \
                "17.10, 17.34, 18.06, 19.01, 20.49");
        }
        rise_transition (delay_5x5) {
        values ("7.62, 8.13, 9.66, 11.85, 15.05", \
                "7.53, 8.04, 9.63, 11.84, 15.04", \
                "7.49, 8.00, 9.60, 11.82, 15.04", \
                "7.52, 8.02, 9.60, 11.81, 15.03", \
                "7.63, 8.11, 9.59, 11.79, 15.03");
        }
        fall_transition (delay_5x5) {
        values ("7.69, 8.18, 9.76, 11.70, 14.14", \
                "7.72, 8.22, 9.74, 11.68, 14.11", \
                "7.68, 8.18, 9.70, 11.64, 14.06", \
                "7.67, 8.15, 9.66, 11.59, 14.00", \
                "7.73, 8.21, 9.72, 11.58, 13.97");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5469.9;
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
      capacitance : 2.70;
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
      capacitance : 2.70;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.68;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.68;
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
        values ("4.75, 4.97, 5.66, 6.70, 8.43", \
                "4.89, 5.11, 5.80, 6.75, 8.35", \
                "4.97, 5.22, 5.96, 6.94, 8.45", \
                "4.82, 5.11, 5.93, 6.99, 8.54", \
                "4.35, 4.70, 5.67, 6.87, 8.55");
        }
        cell_fall (delay_5x5) {
        values ("4.69, 4.91, 5.60, 6.63, 8.36", \
                "4.83, 5.05, 5.74, 6.69, 8.28", \
                "4.91, 5.16, 5.90, 6.89, 8.39", \
                "4.76, 5.05, 5.88, 6.94, 8.49", \
                "4.31, 4.66, 5.64, 6.83, 8.50");
        }
        rise_transition (delay_5x5) {
        values ("5.20, 5.86, 7.60, 9.86, 13.21", \
                "5.07, 5.67, 7.50, 9.77, 13.09", \
                "5.55, 5.98, 7.37, 9.62, 12.97", \
                "6.39, 6.81, 8.12, 9.94, 12.88", \
                "7.76, 8.18, 9.45, 11.20, 13.90");
        }
        fall_transition (delay_5x5) {
        values ("5.14, 5.80, 7.56, 9.82, 13.16", \
                "5.02, 5.62, 7.45, 9.73, 13.05", \
                "5.54, 5.96, 7.34, 9.57, 12.93", \
                "6.39, 6.81, 8.10, 9.92, 12.84", \
                "7.77, 8.18, 9.44, 11.18, 13.88");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("3.35, 3.56, 4.22, 5.24, 6.98", \
                "3.67, 3.90, 4.59, 5.51, 7.05", \
                "4.15, 4.39, 5.10, 6.05, 7.50", \
                "4.64, 4.91, 5.68, 6.67, 8.13", \
                "5.13, 5.43, 6.30, 7.39, 8.94");
        }
        cell_fall (delay_5x5) {
        values ("3.20, 3.41, 4.06, 5.05, 6.78", \
                "3.43, 3.66, 4.35, 5.27, 6.77", \
                "3.74, 3.98, 4.70, 5.64, 7.09", \
                "4.00, 4.26, 5.03, 6.02, 7.47", \
                "4.13, 4.43, 5.30, 6.39, 7.93");
        }
        rise_transition (delay_5x5) {
        values ("5.19, 5.82, 7.51, 9.71, 12.97", \
                "5.24, 5.82, 7.57, 9.73, 12.93", \
                "6.15, 6.52, 7.72, 9.87, 12.99", \
                "7.68, 8.01, 9.07, 10.65, 13.37", \
                "10.18, 10.44, 11.31, 12.63, 14.84");
        }
        fall_transition (delay_5x5) {
        values ("5.07, 5.72, 7.44, 9.64, 12.90", \
                "5.17, 5.71, 7.47, 9.65, 12.86", \
                "6.14, 6.51, 7.68, 9.75, 12.87", \
                "7.63, 7.94, 8.98, 10.53, 13.07", \
                "10.08, 10.33, 11.17, 12.45, 14.56");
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
        values ("4.69, 4.91, 5.60, 6.63, 8.36", \
                "4.83, 5.05, 5.74, 6.69, 8.28", \
                "4.91, 5.16, 5.90, 6.89, 8.39", \
                "4.76, 5.05, 5.88, 6.94, 8.49", \
                "4.31, 4.66, 5.64, 6.83, 8.50");
        }
        cell_fall (delay_5x5) {
        values ("4.75, 4.97, 5.66, 6.70, 8.43", \
                "4.89, 5.11, 5.80, 6.75, 8.35", \
                "4.97, 5.22, 5.96, 6.94, 8.45", \
                "4.82, 5.11, 5.93, 6.99, 8.54", \
                "4.35, 4.70, 5.67, 6.87, 8.55");
        }
        rise_transition (delay_5x5) {
        values ("5.14, 5.80, 7.56, 9.82, 13.16", \
                "5.02, 5.62, 7.45, 9.73, 13.05", \
                "5.54, 5.96, 7.34, 9.57, 12.93", \
                "6.39, 6.81, 8.10, 9.92, 12.84", \
                "7.77, 8.18, 9.44, 11.18, 13.88");
        }
        fall_transition (delay_5x5) {
        values ("5.20, 5.86, 7.60, 9.86, 13.21", \
                "5.07, 5.67, 7.50, 9.77, 13.09", \
                "5.55, 5.98, 7.37, 9.62, 12.97", \
                "6.39, 6.81, 8.12, 9.94, 12.88", \
                "7.76, 8.18, 9.45, 11.20, 13.90");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("3.20, 3.41, 4.06, 5.05, 6.78", \
                "3.43, 3.66, 4.35, 5.27, 6.77", \
                "3.74, 3.98, 4.70, 5.64, 7.09", \
                "4.00, 4.26, 5.03, 6.02, 7.47", \
                "4.13, 4.43, 5.30, 6.39, 7.93");
        }
        cell_fall (delay_5x5) {
        values ("3.35, 3.56, 4.22, 5.24, 6.98", \
                "3.67, 3.90, 4.59, 5.51, 7.05", \
                "4.15, 4.39, 5.10, 6.05, 7.50", \
                "4.64, 4.91, 5.68, 6.67, 8.13", \
                "5.13, 5.43, 6.30, 7.39, 8.94");
        }
        rise_transition (delay_5x5) {
        values ("5.07, 5.72, 7.44, 9.64, 12.90", \
                "5.17, 5.71, 7.47, 9.65, 12.86", \
                "6.14, 6.51, 7.68, 9.75, 12.87", \
                "7.63, 7.94, 8.98, 10.53, 13.07", \
                "10.08, 10.33, 11.17, 12.45, 14.56");
        }
        fall_transition (delay_5x5) {
        values ("5.19, 5.82, 7.51, 9.71, 12.97", \
                "5.24, 5.82, 7.57, 9.73, 12.93", \
                "6.15, 6.52, 7.72, 9.87, 12.99", \
                "7.68, 8.01, 9.07, 10.65, 13.37", \
                "10.18, 10.44, 11.31, 12.63, 14.84");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5469.1;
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
      capacitance : 4.27;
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
      capacitance : 4.27;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.74;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.74;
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
        values ("4.70, 4.92, 5.62, 6.67, 8.40", \
                "4.83, 5.06, 5.74, 6.70, 8.30", \
                "4.90, 5.15, 5.89, 6.88, 8.38", \
                "4.72, 5.01, 5.84, 6.91, 8.46", \
                "4.22, 4.57, 5.56, 6.77, 8.45");
        }
        cell_fall (delay_5x5) {
        values ("4.63, 4.85, 5.54, 6.58, 8.31", \
                "4.76, 4.99, 5.67, 6.63, 8.21", \
                "4.82, 5.08, 5.82, 6.80, 8.30", \
                "4.65, 4.94, 5.78, 6.84, 8.39", \
                "4.16, 4.51, 5.50, 6.71, 8.39");
        }
        rise_transition (delay_5x5) {
        values ("5.10, 5.75, 7.50, 9.77, 13.12", \
                "4.94, 5.54, 7.38, 9.66, 12.99", \
                "5.43, 5.86, 7.24, 9.49, 12.86", \
                "6.28, 6.70, 7.99, 9.83, 12.75", \
                "7.64, 8.06, 9.33, 11.08, 13.79");
        }
        fall_transition (delay_5x5) {
        values ("5.03, 5.67, 7.43, 9.70, 13.05", \
                "4.89, 5.48, 7.30, 9.59, 12.92", \
                "5.41, 5.83, 7.19, 9.42, 12.80", \
                "6.28, 6.68, 7.97, 9.79, 12.69", \
                "7.65, 8.06, 9.32, 11.06, 13.75");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
        values ("3.33, 3.54, 4.20, 5.22, 6.95", \
                "3.63, 3.86, 4.56, 5.48, 7.02", \
                "4.10, 4.34, 5.06, 6.01, 7.46", \
                "4.58, 4.85, 5.63, 6.62, 8.09", \
                "5.06, 5.36, 6.24, 7.34, 8.89");
        }
        cell_fall (delay_5x5) {
        values ("3.18, 3.39, 4.04, 5.04, 6.74", \
                "3.39, 3.62, 4.31, 5.24, 6.74", \
                "3.69, 3.93, 4.65, 5.60, 7.05", \
                "3.94, 4.21, 4.98, 5.97, 7.43", \
                "4.06, 4.37, 5.24, 6.33, 7.88");
        }
        rise_transition (delay_5x5) {
        values ("5.07, 5.71, 7.41, 9.61, 12.87", \
                "5.17, 5.71, 7.46, 9.63, 12.83", \
                "6.08, 6.45, 7.64, 9.76, 12.90", \
                "7.62, 7.94, 9.00, 10.57, 13.27", \
                "10.13, 10.39, 11.25, 12.56, 14.78");
        }
        fall_transition (delay_5x5) {
        values ("4.95, 5.58, 7.31, 9.51, 12.78", \
                "5.09, 5.61, 7.34, 9.53, 12.74", \
                "6.07, 6.44, 7.60, 9.63, 12.76", \
                "7.56, 7.87, 8.91, 10.45, 12.98", \
                "10.02, 10.27, 11.10, 12.37, 14.49");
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
        values ("4.63, 4.85, 5.54, 6.58, 8.31", \
                "4.76, 4.99, 5.67, 6.63, 8.21", \
                "4.82, 5.08, 5.82, 6.80, 8.30", \
                "4.65, 4.94, 5.78, 6.84, 8.39", \
                "4.16, 4.51, 5.50, 6.71, 8.39");
        }
        cell_fall (delay_5x5) {
        values ("4.70, 4.92, 5.62, 6.67, 8.40", \
                "4.83, 5.06, 5.74, 6.70, 8.30", \
                "4.90, 5.15, 5.89, 6.88, 8.38", \
                "4.72, 5.01, 5.84, 6.91, 8.46", \
                "4.22, 4.57, 5.56, 6.77, 8.45");
        }
        rise_transition (delay_5x5) {
        values ("5.03, 5.67, 7.43, 9.70, 13.05", \
                "4.89, 5.48, 7.30, 9.59, 12.92", \
                "5.41, 5.83, 7.19, 9.42, 12.80", \
                "6.28, 6.68, 7.97, 9.79, 12.69", \
                "7.65, 8.06, 9.32, 11.06, 13.75");
        }
        fall_transition (delay_5x5) {
        values ("5.10, 5.75, 7.50, 9.77, 13.12", \
                "4.94, 5.54, 7.38, 9.66, 12.99", \
                "5.43, 5.86, 7.24, 9.49, 12.86", \
                "6.28, 6.70, 7.99, 9.83, 12.75", \
                "7.64, 8.06, 9.33, 11.08, 13.79");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
        values ("3.18, 3.39, 4.04, 5.04, 6.74", \
                "3.39, 3.62, 4.31, 5.24, 6.74", \
                "3.69, 3.93, 4.65, 5.60, 7.05", \
                "3.94, 4.21, 4.98, 5.97, 7.43", \
                "4.06, 4.37, 5.24, 6.33, 7.88");
        }
        cell_fall (delay_5x5) {
        values ("3.33, 3.54, 4.20, 5.22, 6.95", \
                "3.63, 3.86, 4.56, 5.48, 7.02", \
                "4.10, 4.34, 5.06, 6.01, 7.46", \
                "4.58, 4.85, 5.63, 6.62, 8.09", \
                "5.06, 5.36, 6.24, 7.34, 8.89");
        }
        rise_transition (delay_5x5) {
        values ("4.95, 5.58, 7.31, 9.51, 12.78", \
                "5.09, 5.61, 7.34, 9.53, 12.74", \
                "6.07, 6.44, 7.60, 9.63, 12.76", \
                "7.56, 7.87, 8.91, 10.45, 12.98", \
                "10.02, 10.27, 11.10, 12.37, 14.49");
        }
        fall_transition (delay_5x5) {
        values ("5.07, 5.71, 7.41, 9.61, 12.87", \
                "5.17, 5.71, 7.46, 9.63, 12.83", \
                "6.08, 6.45, 7.64, 9.76, 12.90", \
                "7.62, 7.94, 9.00, 10.57, 13.27", \
                "10.13, 10.39, 11.25, 12.56, 14.78");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 10938.0;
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
      capacitance : 4.80;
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
      capacitance : 4.80;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.81;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.81;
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
        values ("5.16, 5.39, 6.07, 7.05, 8.65", \
                "5.40, 5.62, 6.29, 7.21, 8.72", \
                "5.73, 5.97, 6.68, 7.62, 9.06", \
                "5.89, 6.16, 6.96, 7.99, 9.52", \
                "5.83, 6.17, 7.13, 8.32, 10.01");
        }
        cell_fall (delay_5x5) {
        values ("5.21, 5.44, 6.12, 7.10, 8.72", \
                "5.45, 5.67, 6.33, 7.25, 8.78", \
                "5.78, 6.02, 6.73, 7.68, 9.12", \
                "5.94, 6.22, 7.02, 8.05, 9.58", \
                "5.89, 6.23, 7.19, 8.39, 10.07");
        }
        rise_transition (delay_5x5) {
        values ("4.88, 5.36, 6.96, 9.18, 12.44", \
                "4.92, 5.33, 6.85, 9.09, 12.35", \
                "5.45, 5.80, 6.99, 9.06, 12.40", \
                "6.38, 6.75, 7.94, 9.64, 12.51", \
                "7.69, 8.08, 9.30, 10.95, 13.59");
        }
        fall_transition (delay_5x5) {
        values ("5.02, 5.56, 7.27, 9.47, 12.57", \
                "4.86, 5.32, 6.88, 9.06, 12.07", \
                "5.17, 5.50, 6.64, 8.53, 11.62", \
                "6.06, 6.41, 7.48, 9.04, 11.55", \
                "7.46, 7.82, 8.94, 10.49, 12.90");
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
        values ("5.21, 5.44, 6.12, 7.10, 8.72", \
                "5.45, 5.67, 6.33, 7.25, 8.78", \
                "5.78, 6.02, 6.73, 7.68, 9.12", \
                "5.94, 6.22, 7.02, 8.05, 9.58", \
                "5.89, 6.23, 7.19, 8.39, 10.07");
        }
        cell_fall (delay_5x5) {
        values ("5.16, 5.39, 6.07, 7.05, 8.65", \
                "5.40, 5.62, 6.29, 7.21, 8.72", \
                "5.73, 5.97, 6.68, 7.62, 9.06", \
                "5.89, 6.16, 6.96, 7.99, 9.52", \
                "5.83, 6.17, 7.13, 8.32, 10.01");
        }
        rise_transition (delay_5x5) {
        values ("5.02, 5.56, 7.27, 9.47, 12.57", \
                "4.86, 5.32, 6.88, 9.06, 12.07", \
                "5.17, 5.50, 6.64, 8.53, 11.62", \
                "6.06, 6.41, 7.48, 9.04, 11.55", \
                "7.46, 7.82, 8.94, 10.49, 12.90");
        }
        fall_transition (delay_5x5) {
        values ("4.88, 5.36, 6.96, 9.18, 12.44", \
                "4.92, 5.33, 6.85, 9.09, 12.35", \
                "5.45, 5.80, 6.99, 9.06, 12.40", \
                "6.38, 6.75, 7.94, 9.64, 12.51", \
                "7.69, 8.08, 9.30, 10.95, 13.59");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 21901.3;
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
      capacitance : 9.02;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.02;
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
        values ("1.35, 1.39, 1.51, 1.65, 1.86", \
                "1.49, 1.53, 1.66, 1.82, 2.04", \
                "1.67, 1.72, 1.86, 2.04, 2.29", \
                "1.88, 1.93, 2.08, 2.27, 2.55", \
                "2.17, 2.22, 2.37, 2.57, 2.86");
        }
        cell_fall (delay_5x5) {
        values ("1.10, 1.14, 1.26, 1.41, 1.62", \
                "1.12, 1.16, 1.29, 1.45, 1.67", \
                "1.06, 1.11, 1.24, 1.42, 1.68", \
                "0.90, 0.95, 1.10, 1.29, 1.56", \
                "0.65, 0.69, 0.84, 1.04, 1.33");
        }
        rise_transition (delay_5x5) {
        values ("1.92, 1.92, 2.00, 2.11, 2.25", \
                "2.47, 2.48, 2.54, 2.66, 2.81", \
                "3.66, 3.68, 3.72, 3.81, 3.96", \
                "5.61, 5.62, 5.65, 5.71, 5.81", \
                "8.59, 8.60, 8.63, 8.66, 8.74");
        }
        fall_transition (delay_5x5) {
        values ("1.93, 1.95, 2.01, 2.07, 2.24", \
                "2.47, 2.49, 2.57, 2.66, 2.81", \
                "3.69, 3.70, 3.75, 3.82, 3.96", \
                "5.63, 5.64, 5.67, 5.73, 5.83", \
                "8.63, 8.64, 8.66, 8.70, 8.77");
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
        values ("1.10, 1.14, 1.26, 1.41, 1.62", \
                "1.12, 1.16, 1.29, 1.45, 1.67", \
                "1.06, 1.11, 1.24, 1.42, 1.68", \
                "0.90, 0.95, 1.10, 1.29, 1.56", \
                "0.65, 0.69, 0.84, 1.04, 1.33");
        }
        cell_fall (delay_5x5) {
        values ("1.35, 1.39, 1.51, 1.65, 1.86", \
                "1.49, 1.53, 1.66, 1.82, 2.04", \
                "1.67, 1.72, 1.86, 2.04, 2.29", \
                "1.88, 1.93, 2.08, 2.27, 2.55", \
                "2.17, 2.22, 2.37, 2.57, 2.86");
        }
        rise_transition (delay_5x5) {
        values ("1.93, 1.95, 2.01, 2.07, 2.24", \
                "2.47, 2.49, 2.57, 2.66, 2.81", \
                "3.69, 3.70, 3.75, 3.82, 3.96", \
                "5.63, 5.64, 5.67, 5.73, 5.83", \
                "8.63, 8.64, 8.66, 8.70, 8.77");
        }
        fall_transition (delay_5x5) {
        values ("1.92, 1.92, 2.00, 2.11, 2.25", \
                "2.47, 2.48, 2.54, 2.66, 2.81", \
                "3.66, 3.68, 3.72, 3.81, 3.96", \
                "5.61, 5.62, 5.65, 5.71, 5.81", \
                "8.59, 8.60, 8.63, 8.66, 8.74");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5454.0;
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
    cell_leakage_power : 1405.1;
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
    cell_leakage_power : 16407.9;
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
      capacitance : 3.17;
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
      capacitance : 3.17;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 17.40;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 17.40;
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
        values ("5.30, 5.52, 6.21, 7.15, 8.65", \
                "5.54, 5.76, 6.44, 7.34, 8.78", \
                "5.89, 6.14, 6.84, 7.77, 9.18", \
                "6.13, 6.40, 7.19, 8.20, 9.68", \
                "6.21, 6.54, 7.46, 8.61, 10.24");
        }
        cell_fall (delay_5x5) {
        values ("5.17, 5.40, 6.07, 7.01, 8.52", \
                "5.42, 5.64, 6.30, 7.19, 8.64", \
                "5.77, 6.01, 6.72, 7.64, 9.04", \
                "6.01, 6.28, 7.07, 8.08, 9.56", \
                "6.08, 6.41, 7.34, 8.50, 10.13");
        }
        rise_transition (delay_5x5) {
        values ("5.21, 5.68, 7.29, 9.57, 12.75", \
                "5.13, 5.55, 7.01, 9.21, 12.33", \
                "5.35, 5.69, 6.84, 8.73, 11.80", \
                "6.04, 6.39, 7.48, 9.05, 11.61", \
                "7.23, 7.58, 8.67, 10.21, 12.64");
        }
        fall_transition (delay_5x5) {
        values ("5.04, 5.52, 7.14, 9.46, 12.79", \
                "5.05, 5.48, 7.00, 9.31, 12.63", \
                "5.48, 5.83, 7.05, 9.11, 12.48", \
                "6.16, 6.52, 7.65, 9.30, 12.08", \
                "7.14, 7.49, 8.54, 10.01, 12.38");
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
        values ("5.17, 5.40, 6.07, 7.01, 8.52", \
                "5.42, 5.64, 6.30, 7.19, 8.64", \
                "5.77, 6.01, 6.72, 7.64, 9.04", \
                "6.01, 6.28, 7.07, 8.08, 9.56", \
                "6.08, 6.41, 7.34, 8.50, 10.13");
        }
        cell_fall (delay_5x5) {
        values ("5.30, 5.52, 6.21, 7.15, 8.65", \
                "5.54, 5.76, 6.44, 7.34, 8.78", \
                "5.89, 6.14, 6.84, 7.77, 9.18", \
                "6.13, 6.40, 7.19, 8.20, 9.68", \
                "6.21, 6.54, 7.46, 8.61, 10.24");
        }
        rise_transition (delay_5x5) {
        values ("5.04, 5.52, 7.14, 9.46, 12.79", \
                "5.05, 5.48, 7.00, 9.31, 12.63", \
                "5.48, 5.83, 7.05, 9.11, 12.48", \
                "6.16, 6.52, 7.65, 9.30, 12.08", \
                "7.14, 7.49, 8.54, 10.01, 12.38");
        }
        fall_transition (delay_5x5) {
        values ("5.21, 5.68, 7.29, 9.57, 12.75", \
                "5.13, 5.55, 7.01, 9.21, 12.33", \
                "5.35, 5.69, 6.84, 8.73, 11.80", \
                "6.04, 6.39, 7.48, 9.05, 11.61", \
                "7.23, 7.58, 8.67, 10.21, 12.64");
        }
      }
    }
  }
}
