/* ============================================================================
   garbled.lib   disable tables for the disable-shape test
   ============================================================================ */
library ("shape_garbled") {
    cell ("shape_cell") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.1");
                    values ("0.0300, 0.03x0", "0.0600, 0.0650");
                }
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.1");
                    values ("0.0200, 0.0200", "0.0400, 0.0410");
                }
            }
        }
    }
}
