/* A delay table with a word among its values. */
library (broken) {
  cell (a) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_1) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("0.1, abc", \
            "0.3, 0.4");
        }
      }
    }
  }
}
