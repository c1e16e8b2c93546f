/* The library group is never closed. */
library (broken) {
  time_unit : "1ns";
  cell (a) {
    area : 1;
  }
