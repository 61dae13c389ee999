/* groups.lib  cells that parse but lack a group the reader needs */
library (groups) {
  cell (no_pin) {
    area : 1;
  }
  cell (no_values) {
    area : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03");
        }
      }
    }
  }
  cell (no_index) {
    area : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (missing_template) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }
}
