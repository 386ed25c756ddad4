/* sky130_fd_sc_hd__buf_8 at tt_100C_1v80, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__buf_8__tt_100C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 100;
    operating_conditions ("tt_100C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 100;
    }
    default_operating_conditions : "tt_100C_1v80";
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
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("del_1_14_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_1_9_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
            capacitance : 0.00636617;
            rise_capacitance : 0.00636689;
            fall_capacitance : 0.00636544;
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
            max_capacitance : 1.22325;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_14_11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0451777, 0.0478818, 0.0578334, 0.0675569, 0.0766096, 0.0939457, 0.133033, 0.171674, 0.248514, 0.961506, 4.2681", \
                            "0.0514529, 0.0541564, 0.064093, 0.0737795, 0.0828117, 0.100154, 0.139294, 0.177987, 0.254992, 0.9673, 4.27394", \
                            "0.0692586, 0.071973, 0.0818013, 0.0913611, 0.100305, 0.117573, 0.156739, 0.195515, 0.272645, 0.984135, 4.28907", \
                            "0.0862362, 0.089381, 0.100085, 0.109979, 0.119051, 0.136394, 0.175477, 0.214241, 0.291449, 1.00502, 4.30478", \
                            "0.0975085, 0.101059, 0.112699, 0.122977, 0.132203, 0.149613, 0.188821, 0.227578, 0.304742, 1.01801, 4.33944", \
                            "0.1165, 0.120792, 0.134868, 0.14641, 0.156211, 0.174021, 0.213152, 0.251883, 0.329163, 1.04262, 4.35427", \
                            "0.126751, 0.131474, 0.147345, 0.160226, 0.17074, 0.189139, 0.228456, 0.267077, 0.344197, 1.05782, 4.3651", \
                            "0.134022, 0.139138, 0.156846, 0.171392, 0.183021, 0.202513, 0.242378, 0.280975, 0.357931, 1.07148, 4.38042", \
                            "0.136375, 0.141766, 0.160843, 0.176778, 0.18948, 0.210251, 0.250962, 0.28965, 0.366596, 1.08006, 4.38949", \
                            "0.132477, 0.138252, 0.159307, 0.177426, 0.191976, 0.215432, 0.258489, 0.297657, 0.374803, 1.08819, 4.39571", \
                            "0.115728, 0.121857, 0.144828, 0.165203, 0.181823, 0.208665, 0.25593, 0.296342, 0.37409, 1.08863, 4.39869", \
                            "0.0912892, 0.0976652, 0.122036, 0.14411, 0.162362, 0.192075, 0.243826, 0.286071, 0.364848, 1.0816, 4.39146", \
                            "0.0619522, 0.0685112, 0.0939892, 0.117423, 0.13702, 0.169201, 0.225258, 0.269801, 0.349923, 1.06978, 4.37872", \
                            "0.0291783, 0.0358823, 0.0622773, 0.0868493, 0.107588, 0.14193, 0.201989, 0.249084, 0.331007, 1.05433, 4.36376");
                }
                rise_transition ("del_1_14_11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0110549, 0.0133114, 0.0229922, 0.0341643, 0.0455918, 0.0689493, 0.124076, 0.179538, 0.290548, 1.32123, 6.10465", \
                            "0.0110549, 0.0133091, 0.0229984, 0.0341746, 0.0456043, 0.0689537, 0.124075, 0.179541, 0.290571, 1.32122, 6.10472", \
                            "0.0117656, 0.0139354, 0.0233722, 0.0344265, 0.0457768, 0.069037, 0.124099, 0.179537, 0.29054, 1.32116, 6.10506", \
                            "0.0144853, 0.0166639, 0.0257004, 0.0362499, 0.0471861, 0.0698596, 0.124342, 0.17959, 0.290545, 1.32122, 6.10492", \
                            "0.0167653, 0.0191072, 0.0279419, 0.0380292, 0.0486113, 0.0709094, 0.124902, 0.179942, 0.290689, 1.32122, 6.10468", \
                            "0.0214826, 0.0243657, 0.0338792, 0.0432293, 0.0529074, 0.0737739, 0.126283, 0.180893, 0.291341, 1.32124, 6.10489", \
                            "0.0251155, 0.0283186, 0.0389386, 0.0482523, 0.0573845, 0.0769957, 0.127842, 0.181739, 0.291843, 1.32136, 6.10499", \
                            "0.0294968, 0.032923, 0.0449141, 0.0548009, 0.06368, 0.0820603, 0.130604, 0.183333, 0.292551, 1.32172, 6.10504", \
                            "0.033417, 0.03696, 0.049997, 0.060692, 0.069703, 0.08735, 0.13388, 0.185404, 0.293622, 1.32194, 6.10506", \
                            "0.040496, 0.044117, 0.058579, 0.070865, 0.080706, 0.098027, 0.141504, 0.190703, 0.296617, 1.32273, 6.1051", \
                            "0.049526, 0.053083, 0.068698, 0.082818, 0.094026, 0.112433, 0.153513, 0.199793, 0.302229, 1.32426, 6.10531", \
                            "0.057865, 0.061322, 0.077548, 0.09308, 0.105594, 0.125626, 0.166053, 0.210136, 0.309305, 1.32682, 6.10551", \
                            "0.065752, 0.069098, 0.085635, 0.102256, 0.115895, 0.137678, 0.178684, 0.221141, 0.317158, 1.33059, 6.10557", \
                            "0.073297, 0.076557, 0.093252, 0.110676, 0.125299, 0.148751, 0.191215, 0.232576, 0.325748, 1.33496, 6.10625");
                }
                cell_fall ("del_1_9_10") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.14104, 0.232079, 0.654649, 1.07722, 5");
                    values ("0.06537, 0.0680364, 0.0772468, 0.0918658, 0.103382, 0.147716, 0.188814, 0.376928, 0.565311, 2.31628", \
                            "0.0720785, 0.0747362, 0.083917, 0.0985228, 0.110053, 0.154425, 0.195592, 0.384043, 0.572126, 2.32185", \
                            "0.092869, 0.0955171, 0.104638, 0.119168, 0.130695, 0.175122, 0.216353, 0.405083, 0.593557, 2.34231", \
                            "0.145342, 0.148372, 0.158616, 0.1743, 0.186392, 0.231493, 0.27279, 0.461543, 0.649994, 2.39839", \
                            "0.195717, 0.199266, 0.211364, 0.229664, 0.243125, 0.29072, 0.332713, 0.521575, 0.709941, 2.45986", \
                            "0.235023, 0.238906, 0.252252, 0.272593, 0.287373, 0.33717, 0.379637, 0.569113, 0.757318, 2.50655", \
                            "0.322915, 0.32736, 0.342918, 0.367033, 0.384667, 0.440427, 0.484499, 0.674237, 0.862854, 2.61175", \
                            "0.396098, 0.400892, 0.417908, 0.444583, 0.464238, 0.525476, 0.571418, 0.762122, 0.950473, 2.69941", \
                            "0.725579, 0.731349, 0.753036, 0.788468, 0.815181, 0.899765, 0.958767, 1.16514, 1.35676, 3.10742");
                }
                fall_transition ("del_1_9_10") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.426784, 0.629961, 1.20237, 1.77477, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0303861, 0.05, 0.14104, 0.232079, 0.654649, 1.07722, 5");
                    values ("0.0119095, 0.0136954, 0.0199592, 0.0315326, 0.0423668, 0.0929162, 0.145399, 0.395482, 0.646916, 2.98124", \
                            "0.0119102, 0.013696, 0.0199631, 0.0315319, 0.0423779, 0.092923, 0.145386, 0.395492, 0.646904, 2.98115", \
                            "0.0119151, 0.0137064, 0.0200137, 0.0316251, 0.0424453, 0.0929457, 0.1454, 0.395456, 0.646885, 2.9812", \
                            "0.0158869, 0.0177423, 0.0240786, 0.0351119, 0.045247, 0.0940095, 0.145833, 0.39549, 0.6469, 2.98122", \
                            "0.0215754, 0.023637, 0.0308196, 0.042159, 0.0518721, 0.0985821, 0.148948, 0.395957, 0.646908, 2.98129", \
                            "0.02603, 0.0282037, 0.0360083, 0.0481639, 0.0578061, 0.102602, 0.151704, 0.397072, 0.647526, 2.98129", \
                            "0.035489, 0.037811, 0.04665, 0.060807, 0.07127, 0.113416, 0.159124, 0.399473, 0.649347, 2.98128", \
                            "0.042968, 0.045363, 0.054806, 0.070353, 0.081825, 0.1236, 0.166955, 0.401736, 0.650618, 2.9817", \
                            "0.075307, 0.077752, 0.088848, 0.108959, 0.124489, 0.174683, 0.21464, 0.427735, 0.667332, 2.98544");
                }
            }
        }
    }
}
