/* Reader case: one inverter with one delay table */
library (char_units) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (units__inv_1) {
    area : 4.4;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.021, 0.052", \
                  "0.034, 0.075");
        }
      }
    }
  }
}
