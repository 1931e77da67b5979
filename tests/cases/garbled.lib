/* A small library with a pin attribute that lost its colon on line 14 */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (INVx1) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      capacitance 0.25;
      function : "!A";
    }
  }
}
