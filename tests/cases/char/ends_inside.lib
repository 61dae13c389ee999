/* ends_inside.lib  the file ends inside a cell group */
library (ends_inside) {
  time_unit : "1ns";
  cell (open) {
    area : 1;
