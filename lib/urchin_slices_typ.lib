/* urchin-slices: ECL/CML cells for IHP SG13G2, typ corner (hbt_typ, res_typ), 27 C.
   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by
   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the
   difference, transitions 20..80 % of the differential swing. */
library (urchin_slices_typ) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.00, 10.00, 25.00");
    index_2 ("2.00, 10.00, 30.00");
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
      capacitance : 7.50;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 7.50;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("1.95, 2.94, 5.32", \
                "2.35, 3.49, 6.02", \
                "2.80, 4.20, 7.17");
        }
        cell_fall (delay_3x3) {
        values ("1.80, 2.78, 5.13", \
                "1.95, 3.09, 5.63", \
                "1.82, 3.21, 6.18");
        }
        rise_transition (delay_3x3) {
        values ("2.58, 3.82, 9.26", \
                "4.49, 5.67, 9.85", \
                "9.58, 10.43, 13.73");
        }
        fall_transition (delay_3x3) {
        values ("2.55, 3.82, 9.30", \
                "4.51, 5.68, 9.85", \
                "9.60, 10.45, 13.80");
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
        cell_rise (delay_3x3) {
        values ("1.80, 2.78, 5.13", \
                "1.95, 3.09, 5.63", \
                "1.82, 3.21, 6.18");
        }
        cell_fall (delay_3x3) {
        values ("1.95, 2.94, 5.32", \
                "2.35, 3.49, 6.02", \
                "2.80, 4.20, 7.17");
        }
        rise_transition (delay_3x3) {
        values ("2.55, 3.82, 9.30", \
                "4.51, 5.68, 9.85", \
                "9.60, 10.45, 13.80");
        }
        fall_transition (delay_3x3) {
        values ("2.58, 3.82, 9.26", \
                "4.49, 5.67, 9.85", \
                "9.58, 10.43, 13.73");
        }
      }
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
      capacitance : 5.40;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.40;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("0.43, 0.98, 2.36", \
                "0.44, 0.93, 2.26", \
                "0.47, 0.95, 2.18");
        }
        cell_fall (delay_3x3) {
        values ("0.42, 0.97, 2.35", \
                "0.41, 0.90, 2.23", \
                "0.39, 0.87, 2.10");
        }
        rise_transition (delay_3x3) {
        values ("3.96, 4.09, 5.92", \
                "10.01, 10.01, 10.37", \
                "24.98, 24.98, 25.03");
        }
        fall_transition (delay_3x3) {
        values ("3.96, 4.10, 5.95", \
                "10.01, 10.01, 10.37", \
                "24.99, 24.99, 25.03");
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
        cell_rise (delay_3x3) {
        values ("0.42, 0.97, 2.35", \
                "0.41, 0.90, 2.23", \
                "0.39, 0.87, 2.10");
        }
        cell_fall (delay_3x3) {
        values ("0.43, 0.98, 2.36", \
                "0.44, 0.93, 2.26", \
                "0.47, 0.95, 2.18");
        }
        rise_transition (delay_3x3) {
        values ("3.96, 4.10, 5.95", \
                "10.01, 10.01, 10.37", \
                "24.99, 24.99, 25.03");
        }
        fall_transition (delay_3x3) {
        values ("3.96, 4.09, 5.92", \
                "10.01, 10.01, 10.37", \
                "24.98, 24.98, 25.03");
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
      capacitance : 8.99;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 8.99;
    }
    pin (Y) {
      direction : output;
      related_power_pin : GND;
      related_ground_pin : VEE;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("1.35, 1.50, 1.86", \
                "1.67, 1.86, 2.29", \
                "2.17, 2.37, 2.85");
        }
        cell_fall (delay_3x3) {
        values ("1.10, 1.26, 1.62", \
                "1.06, 1.24, 1.67", \
                "0.64, 0.84, 1.32");
        }
        rise_transition (delay_3x3) {
        values ("1.91, 2.00, 2.25", \
                "3.66, 3.72, 3.95", \
                "8.59, 8.63, 8.74");
        }
        fall_transition (delay_3x3) {
        values ("1.93, 2.01, 2.24", \
                "3.69, 3.75, 3.96", \
                "8.63, 8.66, 8.77");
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
        cell_rise (delay_3x3) {
        values ("1.10, 1.26, 1.62", \
                "1.06, 1.24, 1.67", \
                "0.64, 0.84, 1.32");
        }
        cell_fall (delay_3x3) {
        values ("1.35, 1.50, 1.86", \
                "1.67, 1.86, 2.29", \
                "2.17, 2.37, 2.85");
        }
        rise_transition (delay_3x3) {
        values ("1.93, 2.01, 2.24", \
                "3.69, 3.75, 3.96", \
                "8.63, 8.66, 8.77");
        }
        fall_transition (delay_3x3) {
        values ("1.91, 2.00, 2.25", \
                "3.66, 3.72, 3.95", \
                "8.59, 8.63, 8.74");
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
        cell_rise (delay_3x3) {
        values ("4.70, 5.62, 8.40", \
                "4.90, 5.89, 8.38", \
                "4.22, 5.56, 8.45");
        }
        cell_fall (delay_3x3) {
        values ("4.63, 5.54, 8.31", \
                "4.82, 5.82, 8.30", \
                "4.16, 5.50, 8.39");
        }
        rise_transition (delay_3x3) {
        values ("5.10, 7.50, 13.12", \
                "5.43, 7.24, 12.86", \
                "7.64, 9.33, 13.79");
        }
        fall_transition (delay_3x3) {
        values ("5.03, 7.43, 13.05", \
                "5.41, 7.19, 12.80", \
                "7.65, 9.32, 13.75");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("3.33, 4.20, 6.95", \
                "4.10, 5.06, 7.46", \
                "5.06, 6.24, 8.89");
        }
        cell_fall (delay_3x3) {
        values ("3.18, 4.04, 6.74", \
                "3.69, 4.65, 7.05", \
                "4.06, 5.24, 7.88");
        }
        rise_transition (delay_3x3) {
        values ("5.07, 7.41, 12.87", \
                "6.08, 7.64, 12.90", \
                "10.13, 11.25, 14.78");
        }
        fall_transition (delay_3x3) {
        values ("4.95, 7.31, 12.78", \
                "6.07, 7.60, 12.76", \
                "10.02, 11.10, 14.49");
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
        cell_rise (delay_3x3) {
        values ("4.63, 5.54, 8.31", \
                "4.82, 5.82, 8.30", \
                "4.16, 5.50, 8.39");
        }
        cell_fall (delay_3x3) {
        values ("4.70, 5.62, 8.40", \
                "4.90, 5.89, 8.38", \
                "4.22, 5.56, 8.45");
        }
        rise_transition (delay_3x3) {
        values ("5.03, 7.43, 13.05", \
                "5.41, 7.19, 12.80", \
                "7.65, 9.32, 13.75");
        }
        fall_transition (delay_3x3) {
        values ("5.10, 7.50, 13.12", \
                "5.43, 7.24, 12.86", \
                "7.64, 9.33, 13.79");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
        values ("3.18, 4.04, 6.74", \
                "3.69, 4.65, 7.05", \
                "4.06, 5.24, 7.88");
        }
        cell_fall (delay_3x3) {
        values ("3.33, 4.20, 6.95", \
                "4.10, 5.06, 7.46", \
                "5.06, 6.24, 8.89");
        }
        rise_transition (delay_3x3) {
        values ("4.95, 7.31, 12.78", \
                "6.07, 7.60, 12.76", \
                "10.02, 11.10, 14.49");
        }
        fall_transition (delay_3x3) {
        values ("5.07, 7.41, 12.87", \
                "6.08, 7.64, 12.90", \
                "10.13, 11.25, 14.78");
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
        cell_rise (delay_3x3) {
        values ("4.75, 5.66, 8.43", \
                "4.97, 5.96, 8.45", \
                "4.35, 5.67, 8.55");
        }
        cell_fall (delay_3x3) {
        values ("4.69, 5.60, 8.36", \
                "4.91, 5.90, 8.39", \
                "4.31, 5.64, 8.50");
        }
        rise_transition (delay_3x3) {
        values ("5.20, 7.60, 13.21", \
                "5.55, 7.37, 12.97", \
                "7.76, 9.45, 13.90");
        }
        fall_transition (delay_3x3) {
        values ("5.14, 7.56, 13.16", \
                "5.54, 7.34, 12.93", \
                "7.77, 9.44, 13.88");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("3.35, 4.22, 6.98", \
                "4.15, 5.10, 7.50", \
                "5.13, 6.30, 8.94");
        }
        cell_fall (delay_3x3) {
        values ("3.20, 4.06, 6.78", \
                "3.74, 4.70, 7.09", \
                "4.13, 5.30, 7.93");
        }
        rise_transition (delay_3x3) {
        values ("5.19, 7.51, 12.97", \
                "6.15, 7.72, 12.99", \
                "10.18, 11.31, 14.84");
        }
        fall_transition (delay_3x3) {
        values ("5.07, 7.44, 12.90", \
                "6.14, 7.68, 12.87", \
                "10.08, 11.17, 14.56");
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
        cell_rise (delay_3x3) {
        values ("4.69, 5.60, 8.36", \
                "4.91, 5.90, 8.39", \
                "4.31, 5.64, 8.50");
        }
        cell_fall (delay_3x3) {
        values ("4.75, 5.66, 8.43", \
                "4.97, 5.96, 8.45", \
                "4.35, 5.67, 8.55");
        }
        rise_transition (delay_3x3) {
        values ("5.14, 7.56, 13.16", \
                "5.54, 7.34, 12.93", \
                "7.77, 9.44, 13.88");
        }
        fall_transition (delay_3x3) {
        values ("5.20, 7.60, 13.21", \
                "5.55, 7.37, 12.97", \
                "7.76, 9.45, 13.90");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
        values ("3.20, 4.06, 6.78", \
                "3.74, 4.70, 7.09", \
                "4.13, 5.30, 7.93");
        }
        cell_fall (delay_3x3) {
        values ("3.35, 4.22, 6.98", \
                "4.15, 5.10, 7.50", \
                "5.13, 6.30, 8.94");
        }
        rise_transition (delay_3x3) {
        values ("5.07, 7.44, 12.90", \
                "6.14, 7.68, 12.87", \
                "10.08, 11.17, 14.56");
        }
        fall_transition (delay_3x3) {
        values ("5.19, 7.51, 12.97", \
                "6.15, 7.72, 12.99", \
                "10.18, 11.31, 14.84");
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
        cell_rise (delay_3x3) {
        values ("5.16, 6.07, 8.65", \
                "5.73, 6.68, 9.06", \
                "5.83, 7.13, 10.01");
        }
        cell_fall (delay_3x3) {
        values ("5.21, 6.12, 8.72", \
                "5.78, 6.73, 9.12", \
                "5.89, 7.19, 10.07");
        }
        rise_transition (delay_3x3) {
        values ("4.88, 6.96, 12.44", \
                "5.45, 6.99, 12.40", \
                "7.69, 9.30, 13.59");
        }
        fall_transition (delay_3x3) {
        values ("5.02, 7.27, 12.57", \
                "5.17, 6.64, 11.62", \
                "7.46, 8.94, 12.90");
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
        cell_rise (delay_3x3) {
        values ("5.21, 6.12, 8.72", \
                "5.78, 6.73, 9.12", \
                "5.89, 7.19, 10.07");
        }
        cell_fall (delay_3x3) {
        values ("5.16, 6.07, 8.65", \
                "5.73, 6.68, 9.06", \
                "5.83, 7.13, 10.01");
        }
        rise_transition (delay_3x3) {
        values ("5.02, 7.27, 12.57", \
                "5.17, 6.64, 11.62", \
                "7.46, 8.94, 12.90");
        }
        fall_transition (delay_3x3) {
        values ("4.88, 6.96, 12.44", \
                "5.45, 6.99, 12.40", \
                "7.69, 9.30, 13.59");
        }
      }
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
        cell_rise (delay_3x3) {
        values ("5.30, 6.21, 8.65", \
                "5.89, 6.84, 9.18", \
                "6.21, 7.46, 10.24");
        }
        cell_fall (delay_3x3) {
        values ("5.17, 6.07, 8.52", \
                "5.77, 6.72, 9.04", \
                "6.08, 7.34, 10.13");
        }
        rise_transition (delay_3x3) {
        values ("5.21, 7.29, 12.75", \
                "5.35, 6.84, 11.80", \
                "7.23, 8.67, 12.64");
        }
        fall_transition (delay_3x3) {
        values ("5.04, 7.14, 12.79", \
                "5.48, 7.05, 12.48", \
                "7.14, 8.54, 12.38");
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
        cell_rise (delay_3x3) {
        values ("5.17, 6.07, 8.52", \
                "5.77, 6.72, 9.04", \
                "6.08, 7.34, 10.13");
        }
        cell_fall (delay_3x3) {
        values ("5.30, 6.21, 8.65", \
                "5.89, 6.84, 9.18", \
                "6.21, 7.46, 10.24");
        }
        rise_transition (delay_3x3) {
        values ("5.04, 7.14, 12.79", \
                "5.48, 7.05, 12.48", \
                "7.14, 8.54, 12.38");
        }
        fall_transition (delay_3x3) {
        values ("5.21, 7.29, 12.75", \
                "5.35, 6.84, 11.80", \
                "7.23, 8.67, 12.64");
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
        cell_rise (delay_3x3) {
        values ("6.24, 7.22, 9.91", \
                "6.89, 7.83, 10.22", \
                "7.60, 8.77, 11.45");
        }
        cell_fall (delay_3x3) {
        values ("6.18, 7.17, 9.89", \
                "6.82, 7.77, 10.18", \
                "7.51, 8.69, 11.38");
        }
        rise_transition (delay_3x3) {
        values ("6.84, 8.99, 14.17", \
                "6.61, 8.55, 13.73", \
                "8.53, 9.90, 13.68");
        }
        fall_transition (delay_3x3) {
        values ("7.39, 9.63, 14.55", \
                "6.55, 8.55, 13.52", \
                "8.51, 9.98, 13.86");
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
        cell_rise (delay_3x3) {
        values ("6.18, 7.17, 9.89", \
                "6.82, 7.77, 10.18", \
                "7.51, 8.69, 11.38");
        }
        cell_fall (delay_3x3) {
        values ("6.24, 7.22, 9.91", \
                "6.89, 7.83, 10.22", \
                "7.60, 8.77, 11.45");
        }
        rise_transition (delay_3x3) {
        values ("7.39, 9.63, 14.55", \
                "6.55, 8.55, 13.52", \
                "8.51, 9.98, 13.86");
        }
        fall_transition (delay_3x3) {
        values ("6.84, 8.99, 14.17", \
                "6.61, 8.55, 13.73", \
                "8.53, 9.90, 13.68");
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
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
        values ("16.01, 16.96, 19.43", \
                "16.40, 17.35, 19.80", \
                "16.89, 17.85, 20.29");
        }
        cell_fall (delay_3x3) {
        values ("15.92, 16.88, 19.37", \
                "16.31, 17.26, 19.74", \
                "16.79, 17.76, 20.24");
        }
        rise_transition (delay_3x3) {
        values ("7.65, 9.68, 14.11", \
                "7.59, 9.63, 14.03", \
                "7.65, 9.66, 13.97");
        }
        fall_transition (delay_3x3) {
        values ("7.48, 9.59, 15.00", \
                "7.43, 9.54, 14.98", \
                "7.58, 9.56, 14.97");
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
        cell_rise (delay_3x3) {
        values ("15.92, 16.88, 19.37", \
                "16.31, 17.26, 19.74", \
                "16.79, 17.76, 20.24");
        }
        cell_fall (delay_3x3) {
        values ("16.01, 16.96, 19.43", \
                "16.40, 17.35, 19.80", \
                "16.89, 17.85, 20.29");
        }
        rise_transition (delay_3x3) {
        values ("7.48, 9.59, 15.00", \
                "7.43, 9.54, 14.98", \
                "7.58, 9.56, 14.97");
        }
        fall_transition (delay_3x3) {
        values ("7.65, 9.68, 14.11", \
                "7.59, 9.63, 14.03", \
                "7.65, 9.66, 13.97");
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
  cell (ecl_biasref) {
    area : 225.7920;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 5546.1;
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
}
