library (npcpl_case_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12, 0.6");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (npx_buf) {
    area : 20.16;
    pin (A_N) {
      direction : input;
      capacitance : 0.0063;
    }
    pin (Y) {
      direction : output;
      function : "!A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.095, 0.128, 0.252", \
            "0.146, 0.178, 0.301", \
            "0.335, 0.387, 0.532" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.177, 0.218, 0.341", \
            "0.161, 0.203, 0.328", \
            "0.112, 0.163, 0.314" \
          );
        }
      }
    }
  }
}
