/* inv_2 Liberty cut short, for the mapping check tests */
library ("sky130_fd_sc_hd__inv_2__tt_1v50_085C") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.004
