/* no_semicolon.lib  an attribute without its semicolon */
library (no_semicolon) {
  delay_model : table_lookup
  time_unit : "1ns";
}
