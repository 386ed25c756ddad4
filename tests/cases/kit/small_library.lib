/* ============================================================================
   small_library.lib   small header and cells for reader tests
   ============================================================================ */
library ("small_library") {
    define(sim_opt,timing,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_wire_load_mode : top;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    in_place_swap_mode : "match_footprint";

    // rise edges agree with the waveform, fall edges do not
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.5;

    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("waveform_template") {
        index_1("0.1, 0.4");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.125, 0.25", \
               "0.0, 0.5, 1.0");
    }
    voltage_map("VPWR", 1.5);
    voltage_map("VGND", 0.0);
    nom_process : 1.0;
    nom_temperature : 85.0;
    nom_voltage : 1.5;

    cell ("small_inv") {
        area : 2.5;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("delay_2_2") {
                    index_1("0.1, 0.4");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("unbalanced") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A";
        }
    }
    cell ("stray_character") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A # B)";
        }
    }
    cell ("own_capacitance") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            capacitance : 0.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("delay_2_2") {
                    index_1("0.1, 0.4");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("garbled_capacitance") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            capacitance : 0.5x1;
        }
    }
    cell ("negative_capacitance") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            capacitance : -0.5;
        }
    }
    cell ("edge_capacitance_only") {
        area : 2.5;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            rise_capacitance : 0.5;
        }
    }
}
