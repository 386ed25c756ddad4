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
    lu_table_template ("del_1_17_15") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
            capacitance : 0.00636658;
            rise_capacitance : 0.00636661;
            fall_capacitance : 0.00636656;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 5;
            max_transition : 5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_14_11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0451771, 0.0478767, 0.0578086, 0.0675416, 0.0765817, 0.0938957, 0.133015, 0.171644, 0.248514, 0.961506, 4.26811", \
                            "0.0514558, 0.0541652, 0.0641078, 0.0737838, 0.0828218, 0.100136, 0.13929, 0.177977, 0.254989, 0.967303, 4.27394", \
                            "0.0692622, 0.0719842, 0.0818482, 0.0913853, 0.100348, 0.117593, 0.156743, 0.195491, 0.272586, 0.984128, 4.28907", \
                            "0.0862425, 0.0893825, 0.100172, 0.110022, 0.119132, 0.136524, 0.17551, 0.214294, 0.291552, 1.00499, 4.30478", \
                            "0.0975098, 0.101053, 0.11275, 0.123019, 0.132289, 0.1498, 0.18885, 0.227645, 0.304846, 1.0185, 4.33944", \
                            "0.116508, 0.120773, 0.134839, 0.14643, 0.156293, 0.174231, 0.213206, 0.251976, 0.329343, 1.04286, 4.35428", \
                            "0.126751, 0.13148, 0.147272, 0.160216, 0.170795, 0.189374, 0.228523, 0.26719, 0.344351, 1.05796, 4.36509", \
                            "0.13402, 0.139121, 0.156769, 0.171366, 0.183036, 0.202554, 0.242461, 0.281081, 0.357971, 1.07158, 4.38041", \
                            "0.136389, 0.141769, 0.160799, 0.176739, 0.189429, 0.210349, 0.251029, 0.289789, 0.366829, 1.08016, 4.38948", \
                            "0.132475, 0.138235, 0.159245, 0.177415, 0.191915, 0.215415, 0.258565, 0.297805, 0.374975, 1.08836, 4.3957", \
                            "0.115732, 0.121842, 0.144782, 0.165182, 0.181762, 0.208632, 0.255962, 0.296442, 0.374162, 1.08875, 4.39868", \
                            "0.0912892, 0.0976592, 0.122049, 0.144089, 0.162319, 0.191989, 0.243839, 0.286159, 0.365009, 1.08172, 4.39145", \
                            "0.0619562, 0.0685263, 0.0939562, 0.117416, 0.137026, 0.169166, 0.225266, 0.269846, 0.349996, 1.06983, 4.37872", \
                            "0.0291733, 0.0358933, 0.0622933, 0.0868533, 0.107553, 0.141863, 0.201953, 0.249103, 0.331173, 1.05438, 4.36376");
                }
                rise_transition ("del_1_14_11") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 0.916163, 1.20237, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0110624, 0.0133784, 0.023063, 0.0341835, 0.0456202, 0.0690012, 0.124092, 0.179551, 0.290585, 1.32123, 6.10465", \
                            "0.0110882, 0.0133504, 0.023113, 0.034211, 0.045641, 0.069033, 0.124095, 0.179553, 0.290583, 1.32122, 6.10473", \
                            "0.011824, 0.014095, 0.023543, 0.034472, 0.045881, 0.069132, 0.124099, 0.179571, 0.290591, 1.32116, 6.10506", \
                            "0.014664, 0.016981, 0.026111, 0.036344, 0.047296, 0.070076, 0.12437, 0.179588, 0.290597, 1.32125, 6.10492", \
                            "0.016851, 0.019404, 0.028612, 0.038183, 0.048704, 0.071112, 0.124933, 0.179993, 0.290684, 1.32119, 6.10468", \
                            "0.021744, 0.024622, 0.034577, 0.043502, 0.053357, 0.074362, 0.126377, 0.180914, 0.29133, 1.32123, 6.10489", \
                            "0.025269, 0.028842, 0.039883, 0.048681, 0.058065, 0.078115, 0.128009, 0.181906, 0.291984, 1.32138, 6.10498", \
                            "0.029694, 0.033319, 0.045665, 0.055039, 0.064411, 0.08235, 0.130799, 0.183478, 0.2926, 1.32177, 6.10502", \
                            "0.0337, 0.03734, 0.05115, 0.06096, 0.07017, 0.08824, 0.13416, 0.1857, 0.29392, 1.32209, 6.10506", \
                            "0.04073, 0.04465, 0.05936, 0.07121, 0.08115, 0.09913, 0.14192, 0.19119, 0.29705, 1.32274, 6.1051", \
                            "0.04959, 0.0535, 0.06965, 0.08308, 0.09451, 0.1127, 0.15377, 0.20017, 0.30239, 1.3243, 6.10531", \
                            "0.05814, 0.06152, 0.078, 0.09334, 0.1062, 0.12624, 0.16634, 0.21066, 0.30984, 1.32699, 6.10555", \
                            "0.06607, 0.06937, 0.08603, 0.10265, 0.11643, 0.13792, 0.17902, 0.22146, 0.31745, 1.33062, 6.10552", \
                            "0.07362, 0.07708, 0.09389, 0.11114, 0.12573, 0.14954, 0.19149, 0.23291, 0.32643, 1.33506, 6.10624");
                }
                cell_fall ("del_1_17_15") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.187548, 0.223607, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.186559, 0.232079, 0.443364, 0.654649, 1.07722, 5");
                    values ("0.0653685, 0.0679909, 0.0770927, 0.0851347, 0.0917377, 0.0978167, 0.103076, 0.126357, 0.147466, 0.168361, 0.188405, 0.283173, 0.376881, 0.56529, 2.31628", \
                            "0.0720737, 0.0747148, 0.0838747, 0.0918368, 0.0984848, 0.104494, 0.109965, 0.133107, 0.154356, 0.175118, 0.195362, 0.289923, 0.383996, 0.571753, 2.32184", \
                            "0.0928682, 0.0955132, 0.104647, 0.112514, 0.119178, 0.125143, 0.130744, 0.153812, 0.175154, 0.195857, 0.216413, 0.310832, 0.405121, 0.593592, 2.34231", \
                            "0.121828, 0.124582, 0.133887, 0.141896, 0.14858, 0.154608, 0.160189, 0.183389, 0.204755, 0.225492, 0.245976, 0.34048, 0.434695, 0.622895, 2.36933", \
                            "0.134165, 0.137024, 0.146788, 0.155191, 0.162095, 0.168211, 0.173859, 0.197202, 0.218622, 0.239339, 0.259863, 0.35435, 0.448596, 0.637042, 2.38546", \
                            "0.145343, 0.148334, 0.15857, 0.167172, 0.174294, 0.180603, 0.186508, 0.210067, 0.231575, 0.252296, 0.272952, 0.367304, 0.46158, 0.650161, 2.39809", \
                            "0.195738, 0.199192, 0.211184, 0.221444, 0.229513, 0.236714, 0.242996, 0.26848, 0.290866, 0.311971, 0.333064, 0.42749, 0.521701, 0.710257, 2.45973", \
                            "0.216245, 0.219941, 0.232661, 0.243383, 0.252145, 0.259592, 0.26631, 0.292402, 0.315155, 0.336416, 0.35728, 0.452321, 0.54657, 0.73474, 2.48447", \
                            "0.235013, 0.238816, 0.252229, 0.263366, 0.27256, 0.280395, 0.287057, 0.314213, 0.337331, 0.358765, 0.380078, 0.474762, 0.569302, 0.757692, 2.50725", \
                            "0.281761, 0.285851, 0.300191, 0.312951, 0.322821, 0.331591, 0.339351, 0.368261, 0.392371, 0.414331, 0.435551, 0.530731, 0.625211, 0.813801, 2.56339", \
                            "0.322879, 0.327289, 0.342909, 0.355999, 0.366649, 0.376239, 0.384509, 0.415459, 0.440469, 0.463079, 0.485099, 0.580109, 0.674469, 0.863409, 2.61199", \
                            "0.360697, 0.365227, 0.381157, 0.395447, 0.406717, 0.417027, 0.425687, 0.458497, 0.484567, 0.507617, 0.529517, 0.625467, 0.719837, 0.908087, 2.65809", \
                            "0.396085, 0.400825, 0.417315, 0.432405, 0.444525, 0.454825, 0.463105, 0.498385, 0.525575, 0.549255, 0.572135, 0.668075, 0.762485, 0.951205, 2.70013", \
                            "0.487572, 0.492892, 0.510742, 0.527362, 0.540192, 0.552312, 0.562352, 0.600692, 0.630442, 0.656402, 0.679852, 0.778662, 0.873582, 1.0616, 2.81157", \
                            "0.571379, 0.576799, 0.596749, 0.613819, 0.628119, 0.640519, 0.650119, 0.693359, 0.725579, 0.753619, 0.778439, 0.880199, 0.976139, 1.16577, 2.91484", \
                            "0.650156, 0.655666, 0.675926, 0.694696, 0.709886, 0.723426, 0.735116, 0.779816, 0.814886, 0.844646, 0.870746, 0.975866, 1.07308, 1.26276, 3.01369", \
                            "0.725533, 0.731283, 0.751933, 0.772073, 0.787843, 0.802143, 0.812933, 0.862013, 0.899353, 0.930803, 0.957963, 1.06726, 1.16593, 1.35836, 3.10884");
                }
                fall_transition ("del_1_17_15") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.187548, 0.223607, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.186559, 0.232079, 0.443364, 0.654649, 1.07722, 5");
                    values ("0.0119157, 0.0138334, 0.0202059, 0.026034, 0.031737, 0.037002, 0.042584, 0.067428, 0.093008, 0.118991, 0.145489, 0.269936, 0.395502, 0.646959, 2.98124", \
                            "0.011932, 0.013808, 0.020273, 0.026066, 0.031749, 0.037015, 0.042625, 0.067397, 0.092988, 0.119, 0.14553, 0.269958, 0.395507, 0.646921, 2.98115", \
                            "0.011961, 0.013923, 0.020523, 0.026166, 0.031843, 0.037133, 0.043165, 0.067509, 0.092995, 0.118984, 0.145619, 0.269929, 0.395527, 0.64693, 2.9812", \
                            "0.013551, 0.015538, 0.021784, 0.027229, 0.032758, 0.037851, 0.044175, 0.067846, 0.093391, 0.119138, 0.145579, 0.269968, 0.395554, 0.64704, 2.98133", \
                            "0.014952, 0.016895, 0.022981, 0.028772, 0.03437, 0.039023, 0.044202, 0.068476, 0.093736, 0.119356, 0.145657, 0.269996, 0.39558, 0.646933, 2.98122", \
                            "0.015964, 0.018192, 0.02568, 0.030305, 0.035384, 0.040436, 0.046716, 0.069485, 0.094354, 0.119735, 0.146182, 0.270055, 0.395591, 0.646991, 2.98133", \
                            "0.021787, 0.024061, 0.032076, 0.037481, 0.043649, 0.047274, 0.054091, 0.075108, 0.099073, 0.123554, 0.149598, 0.271335, 0.396014, 0.647069, 2.98134", \
                            "0.024245, 0.026748, 0.034985, 0.040675, 0.04647, 0.05071, 0.055522, 0.077774, 0.101626, 0.125272, 0.150651, 0.272222, 0.396699, 0.647187, 2.98142", \
                            "0.026125, 0.028574, 0.038328, 0.043464, 0.049572, 0.053497, 0.060293, 0.080395, 0.103631, 0.126906, 0.15321, 0.273066, 0.397119, 0.64797, 2.98128", \
                            "0.03129, 0.03409, 0.04432, 0.05002, 0.05676, 0.06078, 0.06587, 0.08742, 0.1097, 0.13147, 0.15597, 0.27504, 0.39888, 0.64863, 2.98142", \
                            "0.03636, 0.03909, 0.04913, 0.05583, 0.06234, 0.06699, 0.0758, 0.09333, 0.11483, 0.13615, 0.16284, 0.27684, 0.40002, 0.64954, 2.98149", \
                            "0.03966, 0.04297, 0.05491, 0.06043, 0.06689, 0.07242, 0.07745, 0.09946, 0.12143, 0.14074, 0.16356, 0.27881, 0.40115, 0.6501, 2.98169", \
                            "0.04336, 0.04698, 0.05977, 0.06521, 0.07399, 0.07752, 0.08871, 0.10533, 0.12642, 0.14549, 0.17065, 0.2811, 0.40231, 0.65177, 2.98217", \
                            "0.05346, 0.0576, 0.07139, 0.0758, 0.08383, 0.08946, 0.09607, 0.11915, 0.14198, 0.1587, 0.18014, 0.28878, 0.40788, 0.65309, 2.98327", \
                            "0.06214, 0.06646, 0.07691, 0.08609, 0.09627, 0.10051, 0.11799, 0.13281, 0.15613, 0.17159, 0.20099, 0.29766, 0.41455, 0.65756, 2.98435", \
                            "0.06954, 0.07327, 0.0912, 0.09553, 0.10483, 0.11031, 0.11851, 0.14474, 0.16834, 0.18459, 0.20522, 0.30788, 0.42281, 0.66169, 2.98531", \
                            "0.07581, 0.08132, 0.09898, 0.10461, 0.11425, 0.11995, 0.14121, 0.15595, 0.18075, 0.19753, 0.2284, 0.3187, 0.43095, 0.67074, 2.9865");
                }
            }
        }
    }
}
