/* the hold tables of CP3L_X1 and TGPL_X1 from the typ Liberty of 2026-12-20, with a garbled middle value of CP3L_X1 */
library (case) {
  cell (CP3L_X1) {
    pin (D) {
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.12, 1.0");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.209375, 0.251875, 0.319844", \
            "0.255469, 0.297969, 0.363672", \
            "0.585938, 0.603203, 0.662109" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.12, 1.0");
          index_2 ("0.01, 0.12, 0.35");
          values ( \
            "0.335938, 0.369141, 0.441641", \
            "0.375781, 0.41O312, 0.482812", \
            "0.581406, 0.610625, 0.685391" \
          );
        }
      }
    }
  }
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
