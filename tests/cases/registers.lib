library (registers) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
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
  cell (INVx1_ASAP7_75t_R) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("10"); }
        cell_fall (scalar) { values ("10"); }
        rise_transition (scalar) { values ("10"); }
        fall_transition (scalar) { values ("10"); }
      }
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!D";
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
        rise_constraint (constraint_template_2x2) { index_1 ("5, 80"); index_2 ("5, 80"); values ("8, 8", "8, 8"); }
        fall_constraint (constraint_template_2x2) { index_1 ("5, 80"); index_2 ("5, 80"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) { index_1 ("5, 80"); index_2 ("5, 80"); values ("3, 3", "3, 3"); }
        fall_constraint (constraint_template_2x2) { index_1 ("5, 80"); index_2 ("5, 80"); values ("4, 4", "4, 4"); }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) { index_1 ("5, 80"); index_2 ("0.72, 46.08"); values ("30, 30", "30, 30"); }
        cell_fall (delay_template_2x2) { index_1 ("5, 80"); index_2 ("0.72, 46.08"); values ("28, 28", "28, 28"); }
        rise_transition (delay_template_2x2) { index_1 ("5, 80"); index_2 ("0.72, 46.08"); values ("12, 12", "12, 12"); }
        fall_transition (delay_template_2x2) { index_1 ("5, 80"); index_2 ("0.72, 46.08"); values ("11, 11", "11, 11"); }
      }
    }
  }
}
