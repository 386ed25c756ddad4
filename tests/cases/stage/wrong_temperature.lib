/* ============================================================================
   wrong_temperature.lib   ebufn_2 sample at a nominal 25 C
   ============================================================================
   Made from samples/lib/tt_1v50_085C/sky130_fd_sc_hd__ebufn_2.lib with sed,
   which set nom_temperature from 85 to 25. This header replaces the sample's
   two opening comment lines, and nothing else differs. */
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
    nom_temperature : 25;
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
    lu_table_template ("del_1_8_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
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
            capacitance : 0.00130879;
            rise_capacitance : 0.00130876;
            fall_capacitance : 0.00130882;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("TE_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00322779;
            rise_capacitance : 0.00316205;
            fall_capacitance : 0.00329353;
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
            capacitance : 0.00313271;
            rise_capacitance : 0.00326425;
            fall_capacitance : 0.00300117;
            max_capacitance : 0.0993279;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.115422, 0.124625, 0.147312, 0.202389, 0.337478, 0.675464, 1.53101", \
                            "0.120849, 0.130073, 0.152798, 0.20804, 0.343234, 0.680526, 1.5353", \
                            "0.133293, 0.142443, 0.165059, 0.220338, 0.355877, 0.693983, 1.54575", \
                            "0.161252, 0.170241, 0.192611, 0.24782, 0.383882, 0.722429, 1.57318", \
                            "0.212473, 0.221322, 0.243429, 0.298198, 0.434344, 0.7741, 1.6292", \
                            "0.291374, 0.300146, 0.32189, 0.376083, 0.511846, 0.851695, 1.70724", \
                            "0.403271, 0.412731, 0.435033, 0.488527, 0.622752, 0.962032, 1.81766");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.0724096, 0.0836698, 0.112155, 0.184063, 0.365465, 0.824081, 1.98486", \
                            "0.0724079, 0.0836779, 0.112153, 0.184066, 0.365463, 0.824087, 1.9848", \
                            "0.0724142, 0.0836783, 0.112159, 0.184059, 0.365485, 0.824093, 1.98483", \
                            "0.0724619, 0.0837058, 0.112163, 0.184061, 0.365485, 0.824069, 1.98482", \
                            "0.0737619, 0.0847403, 0.112792, 0.184282, 0.365488, 0.824092, 1.98489", \
                            "0.0777957, 0.0881572, 0.115143, 0.185639, 0.366303, 0.82425, 1.98478", \
                            "0.092566, 0.101257, 0.124581, 0.190036, 0.368042, 0.825573, 1.98526");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.134988, 0.139624, 0.150289, 0.173773, 0.226372, 0.353319, 0.672578", \
                            "0.140639, 0.145281, 0.155961, 0.179481, 0.232165, 0.35919, 0.677682", \
                            "0.154398, 0.159036, 0.169715, 0.19325, 0.245984, 0.373181, 0.692676", \
                            "0.18744, 0.192054, 0.202702, 0.226246, 0.279062, 0.406408, 0.726275", \
                            "0.26409, 0.268686, 0.279328, 0.302966, 0.356035, 0.483656, 0.803735", \
                            "0.405839, 0.411161, 0.423151, 0.448738, 0.503638, 0.631802, 0.951797", \
                            "0.627807, 0.634844, 0.650259, 0.680953, 0.740665, 0.870805, 1.19118");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.0375497, 0.0414768, 0.0513202, 0.0761631, 0.140206, 0.307055, 0.733859", \
                            "0.0375468, 0.0414719, 0.0513192, 0.076154, 0.140206, 0.307031, 0.733816", \
                            "0.0375582, 0.0414873, 0.051331, 0.0761646, 0.140207, 0.307055, 0.733843", \
                            "0.0376364, 0.0415712, 0.0514189, 0.0762228, 0.140222, 0.307053, 0.733837", \
                            "0.0385575, 0.0424257, 0.0521278, 0.0766691, 0.140376, 0.307059, 0.733817", \
                            "0.0498036, 0.0533098, 0.062125, 0.0848276, 0.145419, 0.308479, 0.733857", \
                            "0.073472, 0.077015, 0.085325, 0.105426, 0.159897, 0.315646, 0.736635");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_8_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00496652, 0.00593659, 0.00839309, 0.0108496, 0.0170702, 0.0232908, 0.0547959, 0.134576");
                    values ("0.0788067, 0.0870577, 0.0974937, 0.10791, 0.134202, 0.160426, 0.226813, 0.29329, 0.630102, 1.48297", \
                            "0.0853692, 0.0936482, 0.104106, 0.114532, 0.140883, 0.167177, 0.233672, 0.300111, 0.636274, 1.48936", \
                            "0.0998306, 0.108116, 0.118574, 0.129009, 0.155389, 0.18172, 0.248298, 0.314838, 0.651475, 1.50264", \
                            "0.129492, 0.13781, 0.14829, 0.158737, 0.185124, 0.211463, 0.278064, 0.344606, 0.681433, 1.53336", \
                            "0.18793, 0.198345, 0.210856, 0.222765, 0.250834, 0.277414, 0.344211, 0.41085, 0.747805, 1.60041", \
                            "0.286603, 0.302289, 0.320661, 0.337751, 0.377002, 0.412322, 0.491457, 0.561813, 0.899925, 1.75313", \
                            "0.369191, 0.390883, 0.415966, 0.438972, 0.49066, 0.535913, 0.634146, 0.718974, 1.07402, 1.92839", \
                            "0.432806, 0.460184, 0.491681, 0.520408, 0.584299, 0.639428, 0.756396, 0.854952, 1.24674, 2.10313");
                }
                rise_transition ("del_1_8_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00496652, 0.00593659, 0.00839309, 0.0108496, 0.0170702, 0.0232908, 0.0547959, 0.134576");
                    values ("0.072167, 0.083429, 0.097726, 0.112003, 0.148068, 0.184014, 0.274824, 0.36549, 0.824083, 1.98484", \
                            "0.072185, 0.083451, 0.097746, 0.112028, 0.148088, 0.184022, 0.274809, 0.365472, 0.824061, 1.98479", \
                            "0.072201, 0.083473, 0.097763, 0.112041, 0.148089, 0.184041, 0.274811, 0.365484, 0.824077, 1.9848", \
                            "0.073846, 0.084584, 0.098387, 0.112396, 0.14817, 0.184062, 0.274819, 0.365481, 0.824077, 1.98486", \
                            "0.091611, 0.100931, 0.112955, 0.125277, 0.157299, 0.190229, 0.276475, 0.365595, 0.824108, 1.98487", \
                            "0.139062, 0.150118, 0.163527, 0.17649, 0.207516, 0.236949, 0.310323, 0.388963, 0.824722, 1.98489", \
                            "0.192593, 0.205008, 0.219952, 0.234243, 0.267975, 0.299584, 0.374512, 0.445454, 0.84552, 1.98491", \
                            "0.244669, 0.258408, 0.274785, 0.290371, 0.326761, 0.360409, 0.438995, 0.512772, 0.886036, 1.98597");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.0912847, 0.0953747, 0.105096, 0.127549, 0.179586, 0.306397, 0.625965", \
                            "0.0966592, 0.10074, 0.110464, 0.132932, 0.185045, 0.311872, 0.630766", \
                            "0.11068, 0.114762, 0.124489, 0.146965, 0.199115, 0.326168, 0.645898", \
                            "0.144308, 0.148392, 0.158124, 0.180609, 0.232779, 0.359882, 0.679672", \
                            "0.208988, 0.213272, 0.223389, 0.246458, 0.299076, 0.426338, 0.746263", \
                            "0.311868, 0.316736, 0.327977, 0.352798, 0.407498, 0.536073, 0.856285", \
                            "0.469566, 0.475832, 0.48982, 0.5189, 0.578374, 0.709759, 1.03101");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032303, 0.00399645, 0.00593659, 0.0108496, 0.0232908, 0.0547959, 0.134576");
                    values ("0.034359, 0.038728, 0.049395, 0.075272, 0.140065, 0.30708, 0.733855", \
                            "0.034344, 0.038725, 0.049393, 0.075277, 0.140076, 0.307053, 0.733855", \
                            "0.034347, 0.038728, 0.049395, 0.075277, 0.140076, 0.307081, 0.733859", \
                            "0.034364, 0.038738, 0.049405, 0.075282, 0.14007, 0.307045, 0.733859", \
                            "0.036168, 0.040473, 0.050991, 0.076492, 0.140676, 0.307176, 0.733863", \
                            "0.041748, 0.045875, 0.056018, 0.080938, 0.143975, 0.308669, 0.734087", \
                            "0.05454, 0.05864, 0.068517, 0.092219, 0.152076, 0.312191, 0.735304");
                }
            }
        }
    }
}
