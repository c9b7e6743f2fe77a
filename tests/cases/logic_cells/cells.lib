library (cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  /* two cells, written as the kit writes them */
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.030, 0.090", \
            "0.040, 0.100" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.025, 0.080", "0.035, 0.095");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.050, 0.060", "0.070, 0.080");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.045, 0.055", "0.065, 0.075");
        }
      }
    }
  }
  cell (sg13g2_dlygate4sd3_1) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.400, 0.500", "0.450, 0.550");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.300, 0.500", "0.350, 0.550");
        }
      }
    }
  }
}
