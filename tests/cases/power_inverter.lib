library (power_inverter) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (power_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 50;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "A";
      value : 40;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 60;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("8, 190", "11, 192");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("7, 155", "10, 158");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("9, 400", "12, 400");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("7, 308", "10, 308");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("0.12, 0.13", "0.11, 0.12");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("0.05, 0.06", "0.05, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("0, 0", "0, 0");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("0.72, 46.08");
          values ("0, 0", "0, 0");
        }
      }
    }
  }
}
