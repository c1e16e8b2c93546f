/* time_unit has no ; after its value. */
library (broken) {
  time_unit : "1ns"
  cell (a) {
    area : 1;
  }
}
