/* Spot check case: cells whose functions set the side states and senses of their arcs. */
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
  cell (MAJ) {
    area : 838.253;
    leakage_power () {
      when : "!X0P&X0N&!X1P&X1N&!X2P&X2N";
      value : 352625;
    }
    leakage_power () {
      when : "!X0P&X0N&!X1P&X1N&X2P&!X2N";
      value : 352625;
    }
    leakage_power () {
      when : "!X0P&X0N&X1P&!X1N&!X2P&X2N";
      value : 352625;
    }
    leakage_power () {
      when : "!X0P&X0N&X1P&!X1N&X2P&!X2N";
      value : 352625;
    }
    leakage_power () {
      when : "X0P&!X0N&!X1P&X1N&!X2P&X2N";
      value : 352625;
    }
    leakage_power () {
      when : "X0P&!X0N&!X1P&X1N&X2P&!X2N";
      value : 352625;
    }
    leakage_power () {
      when : "X0P&!X0N&X1P&!X1N&!X2P&X2N";
      value : 352625;
    }
    leakage_power () {
      when : "X0P&!X0N&X1P&!X1N&X2P&!X2N";
      value : 352625;
    }
    pin (X0P) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (X0N) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (X1P) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (X1N) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (X2P) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (X2N) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.97;
    }
    pin (CP) {
      direction : output;
      function : "(X0P & X1P) | (X0P & X2P) | (X1P & X2P)";
      timing () {
        related_pin : "X0P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X0P";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
      timing () {
        related_pin : "X1P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X1P";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
      timing () {
        related_pin : "X2P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X2P";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
    }
    pin (CN) {
      direction : output;
      function : "(X0N | X1N) & (X0N | X2N) & (X1N | X2N)";
      timing () {
        related_pin : "X0N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X0N";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
      timing () {
        related_pin : "X1N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X1N";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
      timing () {
        related_pin : "X2N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "X2N";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
    }
  }
  cell (INV) {
    area : 145.152;
    leakage_power () {
      when : "!AP&AN";
      value : 352625;
    }
    leakage_power () {
      when : "AP&!AN";
      value : 352625;
    }
    pin (AP) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (Y) {
      direction : output;
      function : "!AP";
      timing () {
        related_pin : "AP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.32", \
            "0.19, 0.33" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.19, 0.36", \
            "0.28, 0.41" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.18, 0.31", \
            "0.2, 0.34" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.14, 0.32", \
            "0.23, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "AP";
        rise_power (energy_2x2) {
          values ( \
            "-0.0018, -0.029", \
            "-0.0025, -0.0298" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "-0.0016, -0.029", \
            "-0.0023, -0.0297" \
          );
        }
      }
    }
  }
}
