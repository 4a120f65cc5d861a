/* A cut Liberty: sg13g2_inv_1 with a cell_rise table one value short. */
library (cut) {
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0205647, 0.0848969", \
            "0.0398334" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
    }
  }
}
