library (npcpl_power_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12, 0.6");
    index_2 ("0.004, 0.012, 0.036");
  }
  power_lut_template (input_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.12, 0.6");
  }
  cell (npx_and2) {
    area : 40.32;
    cell_leakage_power : 5000;
    leakage_power () {
      value : 4000;
      when : "!A & A_N & !B & B_N";
    }
    leakage_power () {
      value : 4100;
      when : "!A & A_N & B & !B_N";
    }
    leakage_power () {
      value : 6000;
      when : "A & !A_N & !B & B_N";
    }
    leakage_power () {
      value : 6100;
      when : "A & !A_N & B & !B_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.02;
      internal_power () {
        when : "!B & B_N";
        rise_power (input_energy_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ("0.01, 0.012, 0.02");
        }
        fall_power (input_energy_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ("0.011, 0.013, 0.021");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.022;
      internal_power () {
        when : "!B & B_N";
        rise_power (input_energy_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ("0.011, 0.013, 0.021");
        }
        fall_power (input_energy_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ("0.01, 0.012, 0.02");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.008;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.009;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.03, 0.031, 0.033", \
            "0.028, 0.029, 0.031", \
            "0.024, 0.025, 0.027" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.02, 0.021, 0.023", \
            "0.019, 0.02, 0.022", \
            "0.017, 0.018, 0.02" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.03, 0.031, 0.033", \
            "0.028, 0.029, 0.031", \
            "0.024, 0.025, 0.027" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.02, 0.021, 0.023", \
            "0.019, 0.02, 0.022", \
            "0.017, 0.018, 0.02" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.026, 0.027, 0.029", \
            "0.025, 0.026, 0.028", \
            "0.022, 0.023, 0.025" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.018, 0.019, 0.021", \
            "0.017, 0.018, 0.02", \
            "0.015, 0.016, 0.018" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A & B)";
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.032, 0.033, 0.035", \
            "0.03, 0.031, 0.033", \
            "0.026, 0.027, 0.029" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.021, 0.022, 0.024", \
            "0.02, 0.021, 0.023", \
            "0.018, 0.019, 0.021" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.027, 0.028, 0.03", \
            "0.026, 0.027, 0.029", \
            "0.023, 0.024, 0.026" \
          );
        }
        fall_power (energy_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.004, 0.012, 0.036");
          values ( \
            "0.019, 0.02, 0.022", \
            "0.018, 0.019, 0.021", \
            "0.016, 0.017, 0.019" \
          );
        }
      }
    }
  }
}
