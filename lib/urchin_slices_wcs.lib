/* urchin-slices: ECL/CML cells for IHP SG13G2, wcs corner (hbt_wcs, res_wcs), 27 C.
   Characterised by sim/liberty.py with ngspice on the netlists named per cell; written by
   'sim/liberty.py write'. Differential pairs: times at the zero crossing of the
   difference, transitions 20..80 % of the differential swing. */
library (urchin_slices_wcs) {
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
    cell_leakage_power : 4581.1;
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
        cell_rise (delay_3x3) {
        values ("2.25, 3.30, 5.87", \
                "2.66, 3.88, 6.60", \
                "3.13, 4.63, 7.81");
        }
        cell_fall (delay_3x3) {
        values ("2.12, 3.17, 5.69", \
                "2.30, 3.52, 6.24", \
                "2.23, 3.73, 6.90");
        }
        rise_transition (delay_3x3) {
        values ("2.68, 4.09, 10.04", \
                "4.79, 6.03, 10.59", \
                "10.03, 10.97, 14.51");
        }
        fall_transition (delay_3x3) {
        values ("2.68, 4.07, 10.07", \
                "4.78, 6.04, 10.59", \
                "10.06, 10.99, 14.57");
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
        values ("2.12, 3.17, 5.69", \
                "2.30, 3.52, 6.24", \
                "2.23, 3.73, 6.90");
        }
        cell_fall (delay_3x3) {
        values ("2.25, 3.30, 5.87", \
                "2.66, 3.88, 6.60", \
                "3.13, 4.63, 7.81");
        }
        rise_transition (delay_3x3) {
        values ("2.68, 4.07, 10.07", \
                "4.78, 6.04, 10.59", \
                "10.06, 10.99, 14.57");
        }
        fall_transition (delay_3x3) {
        values ("2.68, 4.09, 10.04", \
                "4.79, 6.03, 10.59", \
                "10.03, 10.97, 14.51");
        }
      }
    }
  }
  cell (ecl_clkbuf) {
    area : 435.4560;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4568.7;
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
      capacitance : 5.62;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 5.62;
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
        values ("0.52, 1.16, 2.69", \
                "0.53, 1.10, 2.66", \
                "0.55, 1.12, 2.55");
        }
        cell_fall (delay_3x3) {
        values ("0.51, 1.15, 2.68", \
                "0.50, 1.07, 2.63", \
                "0.47, 1.04, 2.48");
        }
        rise_transition (delay_3x3) {
        values ("3.96, 4.16, 6.52", \
                "10.00, 10.01, 10.52", \
                "24.98, 24.99, 25.04");
        }
        fall_transition (delay_3x3) {
        values ("3.96, 4.16, 6.55", \
                "10.00, 10.01, 10.53", \
                "24.98, 24.99, 25.04");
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
        values ("0.51, 1.15, 2.68", \
                "0.50, 1.07, 2.63", \
                "0.47, 1.04, 2.48");
        }
        cell_fall (delay_3x3) {
        values ("0.52, 1.16, 2.69", \
                "0.53, 1.10, 2.66", \
                "0.55, 1.12, 2.55");
        }
        rise_transition (delay_3x3) {
        values ("3.96, 4.16, 6.55", \
                "10.00, 10.01, 10.53", \
                "24.98, 24.99, 25.04");
        }
        fall_transition (delay_3x3) {
        values ("3.96, 4.16, 6.52", \
                "10.00, 10.01, 10.52", \
                "24.98, 24.99, 25.04");
        }
      }
    }
  }
  cell (ecl_outbuf) {
    area : 798.3360;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 19332.0;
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
      capacitance : 9.74;
    }
    pin (AN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 9.74;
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
        values ("1.54, 1.71, 2.08", \
                "1.87, 2.06, 2.50", \
                "2.34, 2.54, 3.05");
        }
        cell_fall (delay_3x3) {
        values ("1.33, 1.49, 1.86", \
                "1.31, 1.50, 1.95", \
                "0.95, 1.16, 1.66");
        }
        rise_transition (delay_3x3) {
        values ("2.01, 2.13, 2.34", \
                "3.87, 3.93, 4.16", \
                "8.97, 8.99, 9.11");
        }
        fall_transition (delay_3x3) {
        values ("2.05, 2.10, 2.35", \
                "3.89, 3.94, 4.17", \
                "9.00, 9.03, 9.14");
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
        values ("1.33, 1.49, 1.86", \
                "1.31, 1.50, 1.95", \
                "0.95, 1.16, 1.66");
        }
        cell_fall (delay_3x3) {
        values ("1.54, 1.71, 2.08", \
                "1.87, 2.06, 2.50", \
                "2.34, 2.54, 3.05");
        }
        rise_transition (delay_3x3) {
        values ("2.05, 2.10, 2.35", \
                "3.89, 3.94, 4.17", \
                "9.00, 9.03, 9.14");
        }
        fall_transition (delay_3x3) {
        values ("2.01, 2.13, 2.34", \
                "3.87, 3.93, 4.16", \
                "8.97, 8.99, 9.11");
        }
      }
    }
  }
  cell (ecl_dlatch_lo) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4832.7;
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
      capacitance : 4.72;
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
          values ("-1.37");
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
      capacitance : 2.94;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 2.94;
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
        values ("5.58, 6.60, 9.61", \
                "5.86, 6.91, 9.55", \
                "5.36, 6.75, 9.80");
        }
        cell_fall (delay_3x3) {
        values ("5.50, 6.52, 9.51", \
                "5.78, 6.83, 9.47", \
                "5.29, 6.68, 9.73");
        }
        rise_transition (delay_3x3) {
        values ("6.04, 8.62, 14.62", \
                "6.12, 8.20, 14.31", \
                "8.49, 10.29, 15.04");
        }
        fall_transition (delay_3x3) {
        values ("5.96, 8.55, 14.54", \
                "6.10, 8.14, 14.24", \
                "8.49, 10.27, 15.00");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("3.78, 4.75, 7.75", \
                "4.64, 5.67, 8.24", \
                "5.72, 6.96, 9.78");
        }
        cell_fall (delay_3x3) {
        values ("3.64, 4.59, 7.55", \
                "4.27, 5.29, 7.86", \
                "4.80, 6.04, 8.84");
        }
        rise_transition (delay_3x3) {
        values ("5.85, 8.39, 14.25", \
                "6.73, 8.55, 14.24", \
                "10.88, 12.11, 15.92");
        }
        fall_transition (delay_3x3) {
        values ("5.72, 8.28, 14.15", \
                "6.73, 8.44, 14.07", \
                "10.74, 11.93, 15.54");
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
        values ("5.50, 6.52, 9.51", \
                "5.78, 6.83, 9.47", \
                "5.29, 6.68, 9.73");
        }
        cell_fall (delay_3x3) {
        values ("5.58, 6.60, 9.61", \
                "5.86, 6.91, 9.55", \
                "5.36, 6.75, 9.80");
        }
        rise_transition (delay_3x3) {
        values ("5.96, 8.55, 14.54", \
                "6.10, 8.14, 14.24", \
                "8.49, 10.27, 15.00");
        }
        fall_transition (delay_3x3) {
        values ("6.04, 8.62, 14.62", \
                "6.12, 8.20, 14.31", \
                "8.49, 10.29, 15.04");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
        values ("3.64, 4.59, 7.55", \
                "4.27, 5.29, 7.86", \
                "4.80, 6.04, 8.84");
        }
        cell_fall (delay_3x3) {
        values ("3.78, 4.75, 7.75", \
                "4.64, 5.67, 8.24", \
                "5.72, 6.96, 9.78");
        }
        rise_transition (delay_3x3) {
        values ("5.72, 8.28, 14.15", \
                "6.73, 8.44, 14.07", \
                "10.74, 11.93, 15.54");
        }
        fall_transition (delay_3x3) {
        values ("5.85, 8.39, 14.25", \
                "6.73, 8.55, 14.24", \
                "10.88, 12.11, 15.92");
        }
      }
    }
  }
  cell (ecl_dlatch_hi) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4833.3;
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
      capacitance : 2.92;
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
      capacitance : 2.92;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.70;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 0.70;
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
        values ("5.63, 6.64, 9.64", \
                "5.94, 6.98, 9.63", \
                "5.50, 6.87, 9.90");
        }
        cell_fall (delay_3x3) {
        values ("5.56, 6.57, 9.56", \
                "5.87, 6.92, 9.56", \
                "5.45, 6.82, 9.84");
        }
        rise_transition (delay_3x3) {
        values ("6.14, 8.72, 14.70", \
                "6.24, 8.35, 14.43", \
                "8.61, 10.41, 15.17");
        }
        fall_transition (delay_3x3) {
        values ("6.07, 8.67, 14.65", \
                "6.23, 8.30, 14.38", \
                "8.62, 10.41, 15.14");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
        values ("3.80, 4.76, 7.78", \
                "4.69, 5.71, 8.28", \
                "5.79, 7.03, 9.83");
        }
        cell_fall (delay_3x3) {
        values ("3.66, 4.61, 7.59", \
                "4.32, 5.34, 7.90", \
                "4.87, 6.11, 8.89");
        }
        rise_transition (delay_3x3) {
        values ("5.97, 8.50, 14.35", \
                "6.79, 8.65, 14.34", \
                "10.94, 12.18, 15.99");
        }
        fall_transition (delay_3x3) {
        values ("5.85, 8.41, 14.29", \
                "6.79, 8.53, 14.19", \
                "10.81, 12.00, 15.63");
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
        values ("5.56, 6.57, 9.56", \
                "5.87, 6.92, 9.56", \
                "5.45, 6.82, 9.84");
        }
        cell_fall (delay_3x3) {
        values ("5.63, 6.64, 9.64", \
                "5.94, 6.98, 9.63", \
                "5.50, 6.87, 9.90");
        }
        rise_transition (delay_3x3) {
        values ("6.07, 8.67, 14.65", \
                "6.23, 8.30, 14.38", \
                "8.62, 10.41, 15.14");
        }
        fall_transition (delay_3x3) {
        values ("6.14, 8.72, 14.70", \
                "6.24, 8.35, 14.43", \
                "8.61, 10.41, 15.17");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
        values ("3.66, 4.61, 7.59", \
                "4.32, 5.34, 7.90", \
                "4.87, 6.11, 8.89");
        }
        cell_fall (delay_3x3) {
        values ("3.80, 4.76, 7.78", \
                "4.69, 5.71, 8.28", \
                "5.79, 7.03, 9.83");
        }
        rise_transition (delay_3x3) {
        values ("5.85, 8.41, 14.29", \
                "6.79, 8.53, 14.19", \
                "10.81, 12.00, 15.63");
        }
        fall_transition (delay_3x3) {
        values ("5.97, 8.50, 14.35", \
                "6.79, 8.65, 14.34", \
                "10.94, 12.18, 15.99");
        }
      }
    }
  }
  cell (ecl_msdff) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 9665.5;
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
      capacitance : 5.26;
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
      capacitance : 5.26;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 10.22;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 10.22;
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
        values ("6.09, 7.10, 9.89", \
                "6.67, 7.69, 10.22", \
                "6.87, 8.20, 11.23");
        }
        cell_fall (delay_3x3) {
        values ("6.14, 7.15, 9.96", \
                "6.73, 7.74, 10.28", \
                "6.93, 8.27, 11.31");
        }
        rise_transition (delay_3x3) {
        values ("5.72, 7.94, 13.76", \
                "6.18, 7.87, 13.68", \
                "8.59, 10.24, 14.79");
        }
        fall_transition (delay_3x3) {
        values ("5.94, 8.30, 13.85", \
                "5.85, 7.43, 12.74", \
                "8.23, 9.78, 13.87");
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
        values ("6.14, 7.15, 9.96", \
                "6.73, 7.74, 10.28", \
                "6.93, 8.27, 11.31");
        }
        cell_fall (delay_3x3) {
        values ("6.09, 7.10, 9.89", \
                "6.67, 7.69, 10.22", \
                "6.87, 8.20, 11.23");
        }
        rise_transition (delay_3x3) {
        values ("5.94, 8.30, 13.85", \
                "5.85, 7.43, 12.74", \
                "8.23, 9.78, 13.87");
        }
        fall_transition (delay_3x3) {
        values ("5.72, 7.94, 13.76", \
                "6.18, 7.87, 13.68", \
                "8.59, 10.24, 14.79");
        }
      }
    }
  }
  cell (ecl_tsdff) {
    area : 2217.6000;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 14498.7;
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
      capacitance : 3.40;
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
          values ("-2.54");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 3.40;
    }
    pin (CK) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 17.86;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 17.86;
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
        values ("6.20, 7.20, 9.84", \
                "6.82, 7.83, 10.29", \
                "7.24, 8.53, 11.43");
        }
        cell_fall (delay_3x3) {
        values ("6.06, 7.04, 9.69", \
                "6.68, 7.68, 10.14", \
                "7.09, 8.39, 11.31");
        }
        rise_transition (delay_3x3) {
        values ("6.12, 8.33, 14.05", \
                "6.07, 7.68, 12.97", \
                "7.95, 9.48, 13.64");
        }
        fall_transition (delay_3x3) {
        values ("5.90, 8.14, 14.20", \
                "6.21, 7.94, 13.86", \
                "7.98, 9.49, 13.68");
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
        values ("6.06, 7.04, 9.69", \
                "6.68, 7.68, 10.14", \
                "7.09, 8.39, 11.31");
        }
        cell_fall (delay_3x3) {
        values ("6.20, 7.20, 9.84", \
                "6.82, 7.83, 10.29", \
                "7.24, 8.53, 11.43");
        }
        rise_transition (delay_3x3) {
        values ("5.90, 8.14, 14.20", \
                "6.21, 7.94, 13.86", \
                "7.98, 9.49, 13.68");
        }
        fall_transition (delay_3x3) {
        values ("6.12, 8.33, 14.05", \
                "6.07, 7.68, 12.97", \
                "7.95, 9.48, 13.64");
        }
      }
    }
  }
  cell (ecl_div2) {
    area : 1483.7760;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 9665.5;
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
      capacitance : 8.24;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 8.24;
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
        values ("7.30, 8.36, 11.24", \
                "7.92, 8.91, 11.46", \
                "8.71, 9.92, 12.73");
        }
        cell_fall (delay_3x3) {
        values ("7.24, 8.32, 11.21", \
                "7.85, 8.84, 11.42", \
                "8.62, 9.84, 12.67");
        }
        rise_transition (delay_3x3) {
        values ("7.90, 10.24, 15.70", \
                "7.52, 9.71, 15.22", \
                "9.41, 10.91, 14.92");
        }
        fall_transition (delay_3x3) {
        values ("8.64, 11.04, 16.08", \
                "7.50, 9.72, 14.86", \
                "9.37, 10.94, 14.94");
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
        values ("7.24, 8.32, 11.21", \
                "7.85, 8.84, 11.42", \
                "8.62, 9.84, 12.67");
        }
        cell_fall (delay_3x3) {
        values ("7.30, 8.36, 11.24", \
                "7.92, 8.91, 11.46", \
                "8.71, 9.92, 12.73");
        }
        rise_transition (delay_3x3) {
        values ("8.64, 11.04, 16.08", \
                "7.50, 9.72, 14.86", \
                "9.37, 10.94, 14.94");
        }
        fall_transition (delay_3x3) {
        values ("7.90, 10.24, 15.70", \
                "7.52, 9.71, 15.22", \
                "9.41, 10.91, 14.92");
        }
      }
    }
  }
  cell (ecl_div4) {
    area : 3403.0080;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 23865.6;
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
      capacitance : 8.24;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : GND;
      related_ground_pin : VEE;
      capacitance : 8.24;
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
        values ("18.92, 19.97, 22.63", \
                "19.24, 20.28, 22.93", \
                "19.82, 20.86, 23.51");
        }
        cell_fall (delay_3x3) {
        values ("18.81, 19.87, 22.56", \
                "19.14, 20.19, 22.86", \
                "19.71, 20.78, 23.45");
        }
        rise_transition (delay_3x3) {
        values ("9.02, 11.21, 14.93", \
                "9.01, 10.98, 14.81", \
                "9.04, 10.97, 14.70");
        }
        fall_transition (delay_3x3) {
        values ("8.98, 10.99, 16.76", \
                "8.83, 11.06, 16.73", \
                "8.97, 11.07, 16.72");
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
        values ("18.81, 19.87, 22.56", \
                "19.14, 20.19, 22.86", \
                "19.71, 20.78, 23.45");
        }
        cell_fall (delay_3x3) {
        values ("18.92, 19.97, 22.63", \
                "19.24, 20.28, 22.93", \
                "19.82, 20.86, 23.51");
        }
        rise_transition (delay_3x3) {
        values ("8.98, 10.99, 16.76", \
                "8.83, 11.06, 16.73", \
                "8.97, 11.07, 16.72");
        }
        fall_transition (delay_3x3) {
        values ("9.02, 11.21, 14.93", \
                "9.01, 10.98, 14.81", \
                "9.04, 10.97, 14.70");
        }
      }
    }
  }
  cell (ecl_spare_latch) {
    area : 749.9520;
    /* tail and follower currents flow always: static power = |I(VEE)| x |VEE| */
    cell_leakage_power : 4818.2;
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
    cell_leakage_power : 4896.4;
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
    cell_leakage_power : 1284.9;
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
