/* Written for the kit's-cells cases: the Liberty of port_aoi.sp with X to Y for the edge Y cannot make there */
library (probe) {
  cell (PORTAOIx1_ASAP7_75t_R) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (X) {
      direction : output;
      function : "(!A) + (!B)";
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; }
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B)";
      timing () { related_pin : "A"; timing_sense : negative_unate; timing_type : combinational; }
      timing () { related_pin : "B"; timing_sense : negative_unate; timing_type : combinational; }
      timing () { related_pin : "X"; timing_sense : negative_unate; timing_type : combinational_rise; }
    }
  }
}
