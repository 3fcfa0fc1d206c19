library (sequential_models) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("31.5, 33.25", \
                  "35.5, 38.75");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("27.25, 29.5", \
                  "30.75, 34.0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("32.75, 34.5", \
                  "36.25, 39.5");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("28.5, 30.25", \
                  "31.5, 35.25");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("8.25, 11.5", \
                  "12.75, 15.0");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("9.75, 13.25", \
                  "14.5, 17.75");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("-2.5, 1.25", \
                  "-4.75, -0.5");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("3.5, 6.25", \
                  "1.75, 4.0");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("24.5, 29.75", \
                  "31.25, 36.5");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("22.25, 26.0", \
                  "29.5, 33.75");
        }
      }
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("25.5, 27.75", \
                  "29.0, 32.25");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("21.75, 23.5", \
                  "26.25, 28.0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("6.5, 9.25", \
                  "10.75, 13.5");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("7.25, 10.0", \
                  "11.5, 14.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("2.75, 5.5", \
                  "1.25, 3.0");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("4.25, 7.0", \
                  "2.5, 5.75");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("19.25, 23.5", \
                  "26.75, 30.0");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("17.5, 21.25", \
                  "24.0, 28.25");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("15.75, 19.0", \
                  "22.5, 25.25");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("14.25, 18.5", \
                  "21.0, 24.75");
        }
      }
    }
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!D";
      clear : "!SETN";
      preset : "!RESETN";
      clear_preset_var1 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("10.5, 13.75", \
                  "15.25, 18.0");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("11.25, 14.5", \
                  "16.75, 19.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("1.5, 4.75", \
                  "-1.25, 2.0");
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("5.25, 8.5", \
                  "3.75, 6.0");
        }
      }
    }
    pin (RESETN) {
      direction : input;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("12.5, 15.25", \
                  "17.0, 20.75");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 20");
          values ("6.75, 9.0", \
                  "4.5, 7.25");
        }
      }
    }
    pin (SETN) {
      direction : input;
      capacitance : 0.5;
    }
    pin (QN) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("26.5, 31.0", \
                  "33.25, 38.5");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("23.75, 27.5", \
                  "30.25, 35.0");
        }
      }
      timing () {
        related_pin : "SETN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("18.75, 22.0", \
                  "25.5, 29.25");
        }
      }
      timing () {
        related_pin : "RESETN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("0.72, 2.88");
          values ("20.25, 23.5", \
                  "27.0, 31.75");
        }
      }
    }
  }
}
