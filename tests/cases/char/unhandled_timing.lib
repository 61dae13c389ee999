/* unhandled_timing.lib  a buffer whose only arc is a falling_edge arc */
library (unhandled_timing) {
  cell (tc_buf) {
    area : 10;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : falling_edge;
        cell_rise (scalar) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (scalar) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
}
