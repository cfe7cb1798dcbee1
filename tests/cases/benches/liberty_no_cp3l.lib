/* the hold table of TGPL_X1 from the typ Liberty of 2026-12-20, without CP3L_X1 */
library (case) {
  cell (TGPL_X1) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.12, 1.0");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.403125, 0.438984, 0.502422", \
            "0.373906, 0.411094, 0.474531", \
            "0.513438, 0.553281, 0.637109" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.12, 1.0");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.315625, 0.352813, 0.41625", \
            "0.300859, 0.338047, 0.408281", \
            "0.447734, 0.488906, 0.568203" \
          );
        }
      }
    }
  }
}
