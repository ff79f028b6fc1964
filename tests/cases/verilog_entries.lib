library (entries) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (INV_X1) {
    area : 4.8384 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("1.00, 1.01, 1.02, 1.03", "1.10, 1.11, 1.12, 1.13", "1.20, 1.21, 1.22, 1.23") ;
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("2.00, 2.01, 2.02, 2.03", "2.10, 2.11, 2.12, 2.13", "2.20, 2.21, 2.22, 2.23") ;
        }
      }
    }
  }
  cell (TIELO) {
    area : 4.8384 ;
    pin (L_LO) {
      direction : output ;
      function : "0" ;
    }
  }
  cell (DICE_LATCH_X1) {
    area : 30 ;
    latch (IQ, IQN) {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("0.10, 0.11, 0.12", "0.20, 0.21, 0.22", "0.30, 0.31, 0.32") ;
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("0.15, 0.11, 0.12", "0.20, 0.21, 0.22", "0.30, 0.31, 0.32") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("-0.09, -0.1, -0.2", "-0.3, -0.3, -0.3", "-0.9, -0.9, -0.9") ;
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("-0.12, -0.1, -0.2", "-0.3, -0.3, -0.3", "-0.9, -0.9, -0.9") ;
        }
      }
    }
    pin (GATE) {
      direction : input ;
      clock : true ;
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          values ("0.063, 0.215, 0.371") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("3.00, 3.01, 3.02, 3.03", "3.10, 3.11, 3.12, 3.13", "3.20, 3.21, 3.22, 3.23") ;
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("4.00, 4.01, 4.02, 4.03", "4.10, 4.11, 4.12, 4.13", "4.20, 4.21, 4.22, 4.23") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("5.00, 5.01, 5.02, 5.03", "5.10, 5.11, 5.12, 5.13", "5.20, 5.21, 5.22, 5.23") ;
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("6.00, 6.01, 6.02, 6.03", "6.10, 6.11, 6.12, 6.13", "6.20, 6.21, 6.22, 6.23") ;
        }
      }
    }
  }
  cell (DICE_DFFR_X1) {
    area : 104.832 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
      clear : "!RESET_B" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          values ("0.08, 0.6, 0.9") ;
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          values ("0.09, 0.6, 0.9") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("0.10, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("0.16, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("-0.05, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("-0.02, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
      }
    }
    pin (RESET_B) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("0.21, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          index_2 ("0.0186, 0.51636, 2.5074") ;
          values ("-0.11, 0.31, 0.32", "0.40, 0.41, 0.42", "0.50, 0.51, 0.52") ;
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : min_pulse_width ;
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 2.5074") ;
          values ("0.12, 0.6, 0.9") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("7.00, 7.01, 7.02, 7.03", "7.10, 7.11, 7.12, 7.13", "7.20, 7.21, 7.22, 7.23") ;
        }
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("8.00, 8.01, 8.02, 8.03", "8.10, 8.11, 8.12, 8.13", "8.20, 8.21, 8.22, 8.23") ;
        }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_sense : positive_unate ;
        timing_type : clear ;
        cell_fall (delay_3x4) {
          index_1 ("0.05, 0.12, 0.4") ;
          index_2 ("0.001, 0.015, 0.027, 0.3") ;
          values ("9.00, 9.01, 9.02, 9.03", "9.10, 9.11, 9.12, 9.13", "9.20, 9.21, 9.22, 9.23") ;
        }
      }
    }
  }
}
