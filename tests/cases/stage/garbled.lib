/* ============================================================================
   garbled.lib   ebufn_2 cut short, one value garbled
   ============================================================================ */
library ("sky130_fd_sc_hd__ebufn_2__tt_1v50_085C") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.5;
    nom_temperature : 85;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pin ("A") {
            direction : "input";
            capacitance : 0.00130879;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.00322779;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            capacitance : 0.00313271;
            rise_capacitance : 0.00326425;
            fall_capacitance : 0.00300117;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0108496, 0.0232908");
                    values ("0.22x338, 0.355877", \
                            "0.24782, 0.383882");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0108496, 0.0232908");
                    values ("0.184059, 0.365485", \
                            "0.184061, 0.365485");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0108496, 0.0232908");
                    values ("0.19325, 0.245984", \
                            "0.226246, 0.279062");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.0531329, 0.122474");
                    index_2 ("0.0108496, 0.0232908");
                    values ("0.0761646, 0.140207", \
                            "0.0762228, 0.140222");
                }
            }
        }
    }
}
