/* Small Liberty written for tests/test_lib_reader.sh: comments holding { } " ; and numbers 9.99,
   a line continuation, define(), unquoted values, a template without indices, a scalar table. */
library (reader_small) {
  define (my_attr, pin, string);   // a comment with "quotes" and { a brace
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  delay_model : table_lookup;
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 1");
    index_2 ("0, 1");
  }
  lu_table_template (scalar) { }
  cell ("c1") {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2) {
          values ("1, 2", \
                  "3, 4");
        }
        cell_fall (t2) {
          index_1 ("0, 2");
          index_2 ("0, 2");
          values ("1, 2", "3, 4");
        }
        rise_transition (scalar) { values ("0.25"); }
      }
    }
  }
}
