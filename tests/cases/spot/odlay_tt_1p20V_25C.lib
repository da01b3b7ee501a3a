/* Spot check case: a buffer whose far-corner figures the test's waveforms reproduce. */
library (odlay_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
    index_1 ("0.02, 0.5");
    index_2 ("0.002, 0.04");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.002, 0.04");
  }
  cell (BIASREF) {
    area : 68.9472;
    pin (IREF) {
      direction : input;
      capacitance : 0.0216;
    }
    pin (VBN) {
      direction : inout;
      capacitance : 0.0243;
    }
  }
  cell (BUF) {
    area : 148.781;
    cell_leakage_power : 24000;
    leakage_power () {
      when : "!AP&AN";
      value : 24000;
    }
    leakage_power () {
      when : "AP&!AN";
      value : 24000;
    }
    pin (AP) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.07;
    }
    pin (YP) {
      direction : output;
      function : "AP";
      timing () {
        related_pin : "AP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.15, 0.25" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.5" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.17, 0.27" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.1, 0.25", \
            "0.2, 0.45" \
          );
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_2x2) {
          values ( \
            "-0.001, -0.01", \
            "-0.0011, -0.0108" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.001, -0.01", \
            "-0.0011, -0.0108" \
          );
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "AN";
      timing () {
        related_pin : "AN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.15, 0.25" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.5" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.17, 0.27" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.1, 0.25", \
            "0.2, 0.45" \
          );
        }
      }
      internal_power () {
        related_pin : "AN";
        rise_power (energy_2x2) {
          values ( \
            "-0.001, -0.01", \
            "-0.0011, -0.0108" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.001, -0.01", \
            "-0.0011, -0.0108" \
          );
        }
      }
    }
  }
}
