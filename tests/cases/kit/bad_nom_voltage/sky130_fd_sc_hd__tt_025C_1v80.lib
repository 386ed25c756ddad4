/* ============================================================================
   sky130_fd_sc_hd__tt_025C_1v80.lib   header whose nom_voltage disagrees
   ============================================================================ */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.60;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 1.0;
    }
}
