/* sky130_fd_sc_hd__buf_8 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__buf_8__tt_1v50_085C") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0;
    in_place_swap_mode : "match_footprint";
    nom_process : 1;
    nom_voltage : 1.5;
    nom_temperature : 85;
    operating_conditions ("tt_1v50_085C") {
        process : 1;
        voltage : 1.5;
        temperature : 85;
    }
    default_operating_conditions : "tt_1v50_085C";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.5);
    voltage_map ("LOWLVPWR", 1.5);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.5);
    voltage_map ("VPWR", 1.5);
    voltage_map ("VPWRIN", 1.5);
    lu_table_template ("del_1_10_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_1_12_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
                "0, 0.019208818, 0.038417635", \
                "0, 0.04427744, 0.088554881", \
                "0, 0.10206207, 0.20412415", \
                "0, 0.23525901, 0.47051801", \
                "0, 0.41666667, 0.83333333", \
                "0, 0.54228568, 1.0845714", \
                "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.0144;
        cell_footprint : "sky130_fd_sc_hd__buf";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.00606195;
            rise_capacitance : 0.00606211;
            fall_capacitance : 0.0060618;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.870771;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_12_12") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.00654649, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0594487, 0.0631373, 0.0703967, 0.0767826, 0.0902606, 0.10291, 0.127296, 0.182552, 0.237327, 0.346354, 1.3599, 6.06143", \
                            "0.0671108, 0.0707991, 0.0780556, 0.0844364, 0.0978835, 0.110531, 0.13497, 0.190375, 0.245206, 0.354396, 1.36659, 6.06787", \
                            "0.0892064, 0.0928536, 0.100013, 0.10631, 0.11961, 0.132181, 0.156595, 0.212114, 0.267122, 0.376635, 1.38841, 6.08838", \
                            "0.117745, 0.12155, 0.128917, 0.135288, 0.148596, 0.16113, 0.185492, 0.241023, 0.296094, 0.405747, 1.41744, 6.11171", \
                            "0.140352, 0.144453, 0.152222, 0.158852, 0.172497, 0.185189, 0.209619, 0.265074, 0.320141, 0.429833, 1.44451, 6.15172", \
                            "0.188, 0.193038, 0.202096, 0.209452, 0.223964, 0.237001, 0.261659, 0.317274, 0.37245, 0.482049, 1.49618, 6.22315", \
                            "0.223077, 0.229005, 0.239462, 0.24766, 0.263184, 0.276684, 0.301652, 0.357214, 0.412301, 0.522143, 1.53656, 6.25308", \
                            "0.290411, 0.298363, 0.31228, 0.32294, 0.341943, 0.357215, 0.383637, 0.439606, 0.494458, 0.60399, 1.61824, 6.31957", \
                            "0.333565, 0.343092, 0.359819, 0.372599, 0.395113, 0.412623, 0.441279, 0.498386, 0.553172, 0.662399, 1.67642, 6.37743", \
                            "0.372679, 0.383948, 0.40392, 0.419219, 0.446086, 0.466728, 0.499324, 0.559257, 0.614301, 0.723162, 1.73645, 6.43744", \
                            "0.396323, 0.408952, 0.431591, 0.449028, 0.479672, 0.503162, 0.539801, 0.603742, 0.659561, 0.768376, 1.78077, 6.4839", \
                            "0.415934, 0.430551, 0.457374, 0.478316, 0.515332, 0.543718, 0.587716, 0.661372, 0.720361, 0.829891, 1.84118, 6.5453");
                }
                rise_transition ("del_1_12_12") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.00654649, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0142012, 0.0172689, 0.0241299, 0.0309411, 0.0469186, 0.0632049, 0.0962839, 0.173822, 0.251637, 0.407284, 1.85202, 8.55788", \
                            "0.0141986, 0.0172728, 0.0241356, 0.0309451, 0.0469177, 0.0632035, 0.0962762, 0.173827, 0.25162, 0.407242, 1.85207, 8.55781", \
                            "0.0142361, 0.0173208, 0.0242071, 0.0310141, 0.0469821, 0.063252, 0.0963031, 0.173834, 0.251626, 0.407264, 1.85201, 8.55794", \
                            "0.0158349, 0.0188245, 0.0254025, 0.0319723, 0.0475299, 0.0635726, 0.0964057, 0.173848, 0.251629, 0.407274, 1.85204, 8.55809", \
                            "0.0179477, 0.0208499, 0.0273244, 0.0337538, 0.0490156, 0.064704, 0.0970609, 0.174, 0.25165, 0.407271, 1.85201, 8.55814", \
                            "0.0238801, 0.0267289, 0.0327675, 0.0386868, 0.0529146, 0.0678663, 0.0992881, 0.175248, 0.252444, 0.407652, 1.85209, 8.5582", \
                            "0.0292412, 0.0323208, 0.0383167, 0.0438958, 0.0571899, 0.0713227, 0.101565, 0.176404, 0.253335, 0.40826, 1.85209, 8.55825", \
                            "0.042098, 0.045907, 0.052833, 0.058493, 0.070469, 0.082736, 0.109629, 0.180292, 0.255506, 0.40963, 1.85245, 8.55786", \
                            "0.052983, 0.057488, 0.065501, 0.071784, 0.084, 0.095347, 0.119632, 0.185639, 0.258625, 0.411046, 1.85308, 8.55783", \
                            "0.06635, 0.071679, 0.081146, 0.088401, 0.101807, 0.113264, 0.135422, 0.195478, 0.264661, 0.413711, 1.854, 8.55792", \
                            "0.078187, 0.08422, 0.094981, 0.103171, 0.118021, 0.130028, 0.15174, 0.207197, 0.272482, 0.41752, 1.85477, 8.5582", \
                            "0.099045, 0.106081, 0.119104, 0.129029, 0.14662, 0.160384, 0.183429, 0.233796, 0.292377, 0.428404, 1.85665, 8.55894");
                }
                cell_fall ("del_1_10_9") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.14104, 0.232079, 0.654649, 1.07722, 5");
                    values ("0.0942794, 0.0977846, 0.109488, 0.141967, 0.197069, 0.247894, 0.481518, 0.715089, 2.88579", \
                            "0.102308, 0.105806, 0.117492, 0.150032, 0.205207, 0.256256, 0.489495, 0.721547, 2.89205", \
                            "0.126505, 0.129995, 0.14163, 0.174125, 0.229357, 0.28049, 0.514256, 0.747472, 2.9145", \
                            "0.197092, 0.200572, 0.212141, 0.244652, 0.300066, 0.351304, 0.585303, 0.818805, 2.98168", \
                            "0.281099, 0.285453, 0.299307, 0.334908, 0.391764, 0.443113, 0.677091, 0.910672, 3.07932", \
                            "0.348628, 0.353727, 0.369776, 0.40902, 0.468167, 0.520355, 0.754322, 0.9878, 3.15616", \
                            "0.497621, 0.504345, 0.525361, 0.574284, 0.639485, 0.693299, 0.928577, 1.16205, 3.32954", \
                            "0.615448, 0.62339, 0.648253, 0.705395, 0.777, 0.83271, 1.06862, 1.3023, 3.46905", \
                            "0.874358, 0.884614, 0.917312, 0.992106, 1.08103, 1.14327, 1.3832, 1.61608, 3.78242", \
                            "1.082, 1.09376, 1.13198, 1.22004, 1.32335, 1.39303, 1.63969, 1.87218, 4.03782");
                }
                fall_transition ("del_1_10_9") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.05, 0.14104, 0.232079, 0.654649, 1.07722, 5");
                    values ("0.0162149, 0.0182174, 0.0255925, 0.0536529, 0.116578, 0.181565, 0.49138, 0.802972, 3.69647", \
                            "0.0162143, 0.0182174, 0.0255941, 0.053666, 0.11658, 0.181547, 0.491355, 0.803054, 3.69647", \
                            "0.016215, 0.0182138, 0.0256158, 0.0536962, 0.116585, 0.181538, 0.491342, 0.803041, 3.69651", \
                            "0.0168021, 0.0187515, 0.026081, 0.0539839, 0.116657, 0.181583, 0.491361, 0.803001, 3.69653", \
                            "0.02351, 0.0255744, 0.0326777, 0.0587619, 0.118905, 0.182599, 0.491378, 0.803003, 3.69646", \
                            "0.0294442, 0.0317531, 0.0393265, 0.0646557, 0.123391, 0.185704, 0.491777, 0.803015, 3.69646", \
                            "0.04368, 0.046507, 0.055518, 0.080973, 0.135048, 0.194332, 0.495102, 0.804743, 3.69636", \
                            "0.055669, 0.058893, 0.069119, 0.096166, 0.147239, 0.203132, 0.498167, 0.806912, 3.6965", \
                            "0.083099, 0.086996, 0.099854, 0.131868, 0.181406, 0.23069, 0.507628, 0.811678, 3.69809", \
                            "0.105373, 0.109657, 0.124434, 0.160639, 0.2127, 0.259044, 0.519569, 0.817525, 3.70049");
                }
            }
        }
    }
}
