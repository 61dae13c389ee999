/* garbage.lib  a line of text among the attributes */
library (garbage) {
  delay_model : table_lookup;
  this line is no attribute
  time_unit : "1ns";
}
