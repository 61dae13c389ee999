/* after_library.lib  text after the library group */
library (after_library) {
  time_unit : "1ns";
}
cell (stray) {
}
