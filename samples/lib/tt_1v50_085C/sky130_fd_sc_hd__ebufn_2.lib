/* sky130_fd_sc_hd__ebufn_2 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__ebufn_2__tt_1v50_085C") {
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_8_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_8_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        cell_footprint : "sky130_fd_sc_hd__ebufn";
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
            capacitance : 0.00130902;
            rise_capacitance : 0.00130905;
            fall_capacitance : 0.001309;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00322162;
            rise_capacitance : 0.00315333;
            fall_capacitance : 0.00328991;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.00313254;
            rise_capacitance : 0.00326413;
            fall_capacitance : 0.00300095;
            max_capacitance : 0.102577;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_8_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.00376443, 0.00453058, 0.00550065, 0.00647072, 0.0113837, 0.0238249, 0.05533, 0.13511");
                    values ("0.0802839, 0.0906879, 0.103137, 0.115116, 0.17209, 0.308056, 0.646172, 1.50181", \
                            "0.0857385, 0.0961399, 0.108581, 0.12056, 0.17763, 0.313779, 0.651267, 1.50611", \
                            "0.0985024, 0.108832, 0.121147, 0.133007, 0.189873, 0.326375, 0.664747, 1.51665", \
                            "0.127443, 0.137432, 0.149387, 0.16097, 0.217334, 0.354273, 0.693453, 1.54402", \
                            "0.178907, 0.188977, 0.200802, 0.212197, 0.267895, 0.40465, 0.744778, 1.59932", \
                            "0.25611, 0.267304, 0.27963, 0.291101, 0.346044, 0.482166, 0.822342, 1.67802", \
                            "0.31565, 0.32886, 0.342542, 0.35463, 0.409652, 0.544762, 0.884788, 1.74037", \
                            "0.359347, 0.374463, 0.389843, 0.402969, 0.458998, 0.593294, 0.932684, 1.78839");
                }
                rise_transition ("del_1_8_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.00376443, 0.00453058, 0.00550065, 0.00647072, 0.0113837, 0.0238249, 0.05533, 0.13511");
                    values ("0.0324316, 0.0435939, 0.0578103, 0.0720635, 0.144148, 0.325702, 0.784315, 1.94514", \
                            "0.0324298, 0.0435965, 0.0578082, 0.0720608, 0.144145, 0.325715, 0.784367, 1.94509", \
                            "0.0324358, 0.0436018, 0.0578134, 0.072069, 0.144151, 0.325702, 0.784367, 1.94511", \
                            "0.0326027, 0.0437214, 0.0578899, 0.0721064, 0.144148, 0.325705, 0.784354, 1.9451", \
                            "0.0353143, 0.0458862, 0.0595056, 0.0734164, 0.144525, 0.325705, 0.78433, 1.94517", \
                            "0.0430968, 0.0525728, 0.0647805, 0.0774855, 0.146258, 0.326666, 0.784562, 1.94514", \
                            "0.052313, 0.061692, 0.072852, 0.084299, 0.148996, 0.327536, 0.785265, 1.94524", \
                            "0.060778, 0.070578, 0.081602, 0.092313, 0.152825, 0.328546, 0.785878, 1.94562");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00350125, 0.0042674, 0.00620754, 0.0111206, 0.0235618, 0.0550669, 0.134847");
                    values ("0.11423, 0.121106, 0.134839, 0.161142, 0.215146, 0.342391, 0.661639", \
                            "0.119854, 0.126736, 0.140489, 0.166835, 0.220929, 0.348244, 0.666754", \
                            "0.133658, 0.140522, 0.154249, 0.180595, 0.234738, 0.36222, 0.681744", \
                            "0.166834, 0.173657, 0.187292, 0.213578, 0.267801, 0.395438, 0.715334", \
                            "0.243599, 0.2504, 0.263943, 0.290237, 0.344732, 0.47267, 0.792797", \
                            "0.380481, 0.389224, 0.405667, 0.435097, 0.492112, 0.620829, 0.940852", \
                            "0.593284, 0.605303, 0.627577, 0.664939, 0.728537, 0.859791, 1.18023");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00350125, 0.0042674, 0.00620754, 0.0111206, 0.0235618, 0.0550669, 0.134847");
                    values ("0.0227458, 0.0271579, 0.0374285, 0.062348, 0.126007, 0.292477, 0.719254", \
                            "0.0227464, 0.0271576, 0.0374267, 0.0623463, 0.12599, 0.292474, 0.719189", \
                            "0.0227451, 0.0271649, 0.0374388, 0.0623498, 0.126004, 0.292486, 0.719248", \
                            "0.022764, 0.027203, 0.0375174, 0.0624297, 0.126029, 0.292492, 0.719237", \
                            "0.024153, 0.0284031, 0.0384451, 0.0630066, 0.126204, 0.292485, 0.719214", \
                            "0.0359698, 0.0403578, 0.049707, 0.0721136, 0.131816, 0.294097, 0.719236", \
                            "0.057389, 0.062861, 0.073373, 0.094281, 0.147429, 0.301622, 0.722062");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_8_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.00376443, 0.00453058, 0.00647072, 0.0113837, 0.0176043, 0.0238249, 0.0395775, 0.05533, 0.13511");
                    values ("0.0487467, 0.0574127, 0.0785357, 0.131286, 0.197666, 0.264183, 0.432259, 0.600849, 1.45379", \
                            "0.0552902, 0.0639552, 0.0851152, 0.137953, 0.204499, 0.270949, 0.439032, 0.607009, 1.46018", \
                            "0.0697326, 0.0783996, 0.0995736, 0.152458, 0.219082, 0.285635, 0.453982, 0.622242, 1.47346", \
                            "0.0977033, 0.107537, 0.129232, 0.18219, 0.248848, 0.315411, 0.48385, 0.652232, 1.50444", \
                            "0.144197, 0.158131, 0.187599, 0.247836, 0.314932, 0.381615, 0.550192, 0.718624, 1.57122", \
                            "0.215588, 0.239117, 0.286091, 0.372857, 0.458133, 0.531751, 0.701877, 0.870697, 1.72395", \
                            "0.268058, 0.302095, 0.368493, 0.485266, 0.593234, 0.682936, 0.874258, 1.04467, 1.89918", \
                            "0.302992, 0.347073, 0.431898, 0.57767, 0.708098, 0.813313, 1.03151, 1.21664, 2.07394");
                }
                rise_transition ("del_1_8_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.00376443, 0.00453058, 0.00647072, 0.0113837, 0.0176043, 0.0238249, 0.0395775, 0.05533, 0.13511");
                    values ("0.032725, 0.043657, 0.071818, 0.144068, 0.23499, 0.325701, 0.555103, 0.784366, 1.9451", \
                            "0.032664, 0.043608, 0.071834, 0.144065, 0.234997, 0.325717, 0.555111, 0.784355, 1.94505", \
                            "0.032694, 0.043624, 0.071853, 0.144071, 0.235011, 0.32571, 0.555114, 0.784321, 1.94507", \
                            "0.037165, 0.047153, 0.073521, 0.144182, 0.235019, 0.3257, 0.555109, 0.784326, 1.94513", \
                            "0.054008, 0.065254, 0.091327, 0.153685, 0.238192, 0.326151, 0.555078, 0.784331, 1.94512", \
                            "0.093927, 0.107839, 0.138761, 0.204158, 0.277348, 0.353931, 0.563832, 0.785617, 1.94519", \
                            "0.140205, 0.156617, 0.192212, 0.264435, 0.342313, 0.414733, 0.602728, 0.808652, 1.94508", \
                            "0.185972, 0.204534, 0.244331, 0.322908, 0.405378, 0.480871, 0.660283, 0.851522, 1.94653");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00350125, 0.0042674, 0.00620754, 0.0111206, 0.0235618, 0.0550669, 0.134847");
                    values ("0.0745187, 0.0797577, 0.0911647, 0.115346, 0.168428, 0.295525, 0.614916", \
                            "0.0798842, 0.0851212, 0.0965292, 0.12072, 0.17386, 0.300937, 0.619809", \
                            "0.0939026, 0.0991396, 0.110551, 0.134749, 0.187924, 0.315202, 0.634969", \
                            "0.127509, 0.132757, 0.144178, 0.168388, 0.221581, 0.348921, 0.668778", \
                            "0.190884, 0.196668, 0.208852, 0.233963, 0.287832, 0.415374, 0.735342", \
                            "0.289976, 0.297277, 0.311712, 0.339459, 0.395961, 0.525052, 0.845348", \
                            "0.439729, 0.449955, 0.469359, 0.503525, 0.566152, 0.698669, 1.02004");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.00350125, 0.0042674, 0.00620754, 0.0111206, 0.0235618, 0.0550669, 0.134847");
                    values ("0.016882, 0.022236, 0.034207, 0.061004, 0.1258, 0.292514, 0.71924", \
                            "0.016873, 0.022232, 0.034205, 0.061003, 0.125788, 0.292485, 0.71924", \
                            "0.016874, 0.022235, 0.034209, 0.061004, 0.125798, 0.29252, 0.719246", \
                            "0.016925, 0.022269, 0.034223, 0.061013, 0.1258, 0.292516, 0.719247", \
                            "0.019246, 0.024394, 0.036039, 0.06242, 0.126485, 0.292634, 0.719236", \
                            "0.025452, 0.030454, 0.04162, 0.067159, 0.130041, 0.294227, 0.719452", \
                            "0.037853, 0.043055, 0.054431, 0.079163, 0.138772, 0.297971, 0.720752");
                }
            }
        }
    }
}
