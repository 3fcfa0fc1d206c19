library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ps";
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374
    pin (A) {
