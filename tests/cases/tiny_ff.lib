/* Tiny Liberty written for the libcheck tests: one rising-edge flip-flop, 2x2 tables. Not a
   characterised cell: the numbers are made up, only the structure matters. */
library (tiny_typ_1p20V_25C) {
  comment : "libcheck test case";
  date : "2026-12-16";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 1.263");
    index_2 ("0.0186, 1.263");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }
  cell (tiny_ff_1) {
    area : 8.1648;
    cell_leakage_power : 152.3;
    leakage_power () {
      when : "!D";
      value : 140.1;
    }
    leakage_power () {
      when : "D";
      value : 164.5;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0016;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2105");
        }
        fall_constraint (scalar) {
          values ("0.1803");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00181");
        }
        fall_power (scalar) {
          values ("0.00097");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0009;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.0521, 0.0402", "0.1310, 0.1150");
        }
        fall_constraint (constraint_2x2) {
          values ("0.0633, 0.0511", "0.1422, 0.1287");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.2710, 0.2893", "0.3510, 0.3752");
        }
        fall_constraint (constraint_2x2) {
          values ("0.2603, 0.2791", "0.3388, 0.3602");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.2405, 0.3471", "0.2712, 0.3790");
        }
        rise_transition (delay_2x2) {
          values ("0.0420, 0.2180", "0.0431, 0.2190");
        }
        cell_fall (delay_2x2) {
          values ("0.2286, 0.3109", "0.2590, 0.3417");
        }
        fall_transition (delay_2x2) {
          values ("0.0335, 0.1520", "0.0349, 0.1533");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.00412, 0.00418", "0.00431, 0.00437");
        }
        fall_power (power_2x2) {
          values ("0.00388, 0.00391", "0.00402, 0.00405");
        }
      }
    }
  }
}
