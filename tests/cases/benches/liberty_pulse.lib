/* min_pulse_width tables of CP3L_X1 and TGPL_X1 written for the tests, with the middle values of the typ Liberty of 2026-12-21 */
library (case) {
  cell (CP3L_X1) {
    pin (CK) {
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.01, 0.12, 0.35");
          values ( \
            "0.228125, 0.232109, 0.300078" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.01, 0.12, 0.35");
          values ( \
            "0.429687, 0.433672, 0.528828" \
          );
        }
      }
    }
  }
  cell (TGPL_X1) {
    pin (CK) {
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.01, 0.12, 0.35");
          values ( \
            "0.151953, 0.197109, 0.303594" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.01, 0.12, 0.35");
          values ( \
            "0.260938, 0.296797, 0.450859" \
          );
        }
      }
    }
  }
}
