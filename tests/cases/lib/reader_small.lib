/* Small Liberty written for tests/test_lib_reader.sh: comments holding { } " ; and numbers 9.99,
   a line continuation, define(), unquoted values, a template without indices, a scalar table.
   The test's expected values: v(s, c) at input slew s (index_1) and load c (index_2). A 2x2 table
   v00 v01 / v10 v11 on the grid (s0, s1) x (c0, c1) interpolates bilinearly as
     v = v00 + (v10 - v00) u + (v01 - v00) w + (v11 - v10 - v01 + v00) u w,  u = (s - s0)/(s1 - s0), w = (c - c0)/(c1 - c0),
   and extrapolates linearly with the same formula (u, w outside 0..1). Both tables here have a zero cross
   term (4 - 3 - 2 + 1 = 0), so each is a plane and every point, inside or outside, is on it:
     cell_rise, grid (0, 1) x (0, 1), values 1 2 / 3 4:  v = 1 + 2 s + c
       (0,0) 1, (1,1) 4, (0.5,0.5) 2.5, (0.25,0.75) 2.25, (2,0) 5, (-1,0) -1, (0,3) 4, (2,2) 7
     cell_fall, grid (0, 2) x (0, 2), values 1 2 / 3 4:  u = s/2, w = c/2, v = 1 + s + c/2
       (1,1) 2.5, (2,2) 4, (4,0) 5
     rise_transition, scalar 0.25: 0.25 at any point.
   To redo one: put s and c into the plane's formula (e.g. cell_rise (0.25, 0.75): 1 + 0.5 + 0.75 = 2.25). */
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
