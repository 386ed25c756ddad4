/* sky130_fd_sc_hd__inv_2 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__inv_2__tt_1v50_085C") {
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
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_12_14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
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
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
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
            capacitance : 0.00404064;
            rise_capacitance : 0.00404069;
            fall_capacitance : 0.0040406;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.211528;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.344248");
                    values ("0.0189633, 0.0219064, 0.0247273, 0.0326526, 0.0401998, 0.0617917, 0.0829521, 0.145172, 0.20713, 0.390771, 0.575183, 1.67037", \
                            "0.0249467, 0.0276805, 0.0303638, 0.0381234, 0.0456709, 0.0674535, 0.0887859, 0.151342, 0.213498, 0.397432, 0.581004, 1.67538", \
                            "0.038568, 0.0420049, 0.0449196, 0.0523289, 0.0596961, 0.0813445, 0.102737, 0.165568, 0.227941, 0.412449, 0.59653, 1.68791", \
                            "0.0502588, 0.0549509, 0.0590123, 0.0688671, 0.0766314, 0.0980251, 0.119331, 0.182187, 0.24465, 0.429408, 0.613706, 1.70634", \
                            "0.0599763, 0.0657788, 0.0707939, 0.0829128, 0.0925999, 0.115017, 0.136211, 0.198981, 0.261466, 0.446359, 0.630783, 1.72406", \
                            "0.0782754, 0.0863062, 0.0932331, 0.109923, 0.123186, 0.153007, 0.175646, 0.238111, 0.300524, 0.485505, 0.670071, 1.76439", \
                            "0.0932614, 0.103212, 0.111799, 0.132476, 0.148881, 0.185586, 0.213292, 0.277584, 0.339863, 0.524781, 0.709393, 1.80424", \
                            "0.121302, 0.134923, 0.146727, 0.175234, 0.197858, 0.248354, 0.286225, 0.368019, 0.431165, 0.615703, 0.80025, 1.89556", \
                            "0.144518, 0.161087, 0.175518, 0.210572, 0.238499, 0.300927, 0.347677, 0.448116, 0.5221, 0.707026, 0.891397, 1.98682", \
                            "0.189439, 0.211209, 0.230353, 0.277448, 0.315418, 0.400963, 0.465245, 0.603006, 0.703655, 0.918367, 1.10226, 2.1971", \
                            "0.228269, 0.253969, 0.276728, 0.333243, 0.379276, 0.483999, 0.563175, 0.733175, 0.857129, 1.11964, 1.3138, 2.4076");
                }
                rise_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.344248");
                    values ("0.0114753, 0.014851, 0.0182261, 0.0282512, 0.0382734, 0.0680436, 0.0978072, 0.186251, 0.274684, 0.537482, 0.800252, 2.36207", \
                            "0.0114758, 0.0148509, 0.0182261, 0.0282519, 0.0382716, 0.0680434, 0.0978091, 0.186244, 0.274687, 0.537473, 0.800285, 2.362", \
                            "0.0165794, 0.0186196, 0.0210169, 0.0292633, 0.0384344, 0.0680447, 0.0978071, 0.186244, 0.274678, 0.537466, 0.800283, 2.36199", \
                            "0.0232619, 0.0262258, 0.0288499, 0.0349306, 0.0424677, 0.0686981, 0.0978117, 0.186242, 0.274687, 0.537463, 0.800279, 2.36208", \
                            "0.0289221, 0.0324097, 0.0354637, 0.0429179, 0.0490079, 0.0721491, 0.0989351, 0.186253, 0.274692, 0.537458, 0.800279, 2.36197", \
                            "0.0408777, 0.0454606, 0.0494107, 0.0590627, 0.0669373, 0.0860625, 0.108394, 0.18738, 0.274697, 0.537478, 0.800292, 2.36206", \
                            "0.0515345, 0.0571892, 0.0619967, 0.0735745, 0.0828876, 0.104498, 0.123204, 0.194038, 0.275918, 0.537491, 0.800245, 2.36211", \
                            "0.0729046, 0.0807823, 0.0874656, 0.103241, 0.115605, 0.143512, 0.165238, 0.222834, 0.293214, 0.537737, 0.800302, 2.36203", \
                            "0.0912439, 0.101153, 0.109543, 0.12926, 0.144538, 0.178327, 0.204136, 0.262459, 0.322995, 0.546763, 0.800296, 2.36205", \
                            "0.127343, 0.141014, 0.152758, 0.180588, 0.202162, 0.24878, 0.283332, 0.358426, 0.416295, 0.599813, 0.82414, 2.36203", \
                            "0.158832, 0.175378, 0.189786, 0.224483, 0.251581, 0.310193, 0.352972, 0.443886, 0.512244, 0.679413, 0.87845, 2.36217");
                }
                cell_fall ("del_1_12_14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.0022181, 0.00295043, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0119821, 0.0146375, 0.0164777, 0.0182515, 0.0216858, 0.0266534, 0.031551, 0.0412624, 0.0699255, 0.0985126, 0.183284, 0.268109, 0.520492, 0.772839", \
                            "0.0169376, 0.0199219, 0.0217672, 0.0235646, 0.0270576, 0.0320991, 0.0370488, 0.0468262, 0.075579, 0.104211, 0.189133, 0.273964, 0.525929, 0.777812", \
                            "0.024319, 0.0292326, 0.0322212, 0.0348507, 0.0393872, 0.044978, 0.0499492, 0.0597789, 0.0886344, 0.11732, 0.202338, 0.28726, 0.539389, 0.791299", \
                            "0.0301094, 0.0367001, 0.0407034, 0.0442281, 0.0503073, 0.0578203, 0.0641988, 0.0749076, 0.103764, 0.13247, 0.217532, 0.302489, 0.554751, 0.806859", \
                            "0.0344891, 0.0425365, 0.0474115, 0.051697, 0.0590876, 0.068211, 0.0759445, 0.0889131, 0.11898, 0.147672, 0.232743, 0.317708, 0.570031, 0.822219", \
                            "0.0416114, 0.0525965, 0.0592137, 0.0650117, 0.0749795, 0.0872507, 0.0976262, 0.114964, 0.153305, 0.182909, 0.267885, 0.352839, 0.605193, 0.857463", \
                            "0.0462629, 0.0598353, 0.0679841, 0.0751101, 0.0873262, 0.102314, 0.114957, 0.136039, 0.182416, 0.217412, 0.30315, 0.38804, 0.64036, 0.892648", \
                            "0.0518288, 0.0706007, 0.0818344, 0.0916273, 0.108363, 0.128792, 0.145938, 0.174401, 0.236545, 0.283071, 0.384825, 0.469485, 0.721533, 0.973766", \
                            "0.0532671, 0.0765155, 0.0904267, 0.102556, 0.123242, 0.148432, 0.169529, 0.204394, 0.280162, 0.336539, 0.459179, 0.551317, 0.802907, 1.05498", \
                            "0.0519448, 0.0797368, 0.0963945, 0.110919, 0.1357, 0.165848, 0.191041, 0.232624, 0.322471, 0.389046, 0.533084, 0.640702, 0.896935, 1.14877", \
                            "0.0485538, 0.0803806, 0.0995091, 0.1162, 0.144697, 0.179394, 0.20837, 0.256107, 0.358916, 0.43481, 0.598368, 0.720085, 0.991219, 1.24269", \
                            "0.037872, 0.076662, 0.100103, 0.120626, 0.155747, 0.19858, 0.234383, 0.29329, 0.419738, 0.512584, 0.711369, 0.858465, 1.17783, 1.43111");
                }
                fall_transition ("del_1_12_14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.0022181, 0.00295043, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.00479331, 0.00769701, 0.00985678, 0.0120164, 0.0163371, 0.0227581, 0.0291786, 0.0420202, 0.0801779, 0.118331, 0.231727, 0.345114, 0.682056, 1.01896", \
                            "0.00628409, 0.00841166, 0.0102447, 0.0121951, 0.016337, 0.0227589, 0.0291773, 0.0420199, 0.0801757, 0.118335, 0.231711, 0.345111, 0.682058, 1.01897", \
                            "0.010837, 0.0138426, 0.0157186, 0.0174121, 0.0203515, 0.0252714, 0.0307046, 0.0424393, 0.0801803, 0.118337, 0.231721, 0.345117, 0.68206, 1.01895", \
                            "0.0154044, 0.0192704, 0.0216417, 0.0237595, 0.0275118, 0.0323168, 0.0366232, 0.0464782, 0.0807376, 0.11834, 0.231721, 0.3451, 0.682047, 1.01898", \
                            "0.0196082, 0.0242309, 0.0270336, 0.0295206, 0.0338876, 0.0394386, 0.0443032, 0.0529984, 0.083799, 0.119051, 0.231728, 0.345115, 0.682011, 1.019", \
                            "0.0285124, 0.0346438, 0.038291, 0.0415029, 0.0470765, 0.054069, 0.0601466, 0.0706468, 0.0969377, 0.12727, 0.232036, 0.345118, 0.682039, 1.01901", \
                            "0.0366904, 0.0441722, 0.0485629, 0.0523973, 0.0590037, 0.0672279, 0.0743344, 0.08652, 0.114836, 0.141051, 0.23689, 0.345308, 0.682064, 1.019", \
                            "0.0539345, 0.0641719, 0.070082, 0.0751804, 0.0838496, 0.0944961, 0.10358, 0.119025, 0.154489, 0.182588, 0.262325, 0.358106, 0.682075, 1.01902", \
                            "0.0696966, 0.0823915, 0.0896746, 0.0959088, 0.10642, 0.119196, 0.130001, 0.14823, 0.189646, 0.222238, 0.299483, 0.384245, 0.68588, 1.01903", \
                            "0.0866483, 0.10192, 0.110667, 0.118123, 0.130622, 0.145662, 0.158257, 0.179334, 0.226804, 0.263863, 0.3493, 0.424377, 0.702581, 1.0206", \
                            "0.102643, 0.120274, 0.130388, 0.138997, 0.153402, 0.170572, 0.184895, 0.20867, 0.261605, 0.302796, 0.396978, 0.472072, 0.728581, 1.03138", \
                            "0.132566, 0.154439, 0.167055, 0.177822, 0.195774, 0.217019, 0.234549, 0.263273, 0.32629, 0.374673, 0.484368, 0.570993, 0.800225, 1.07512");
                }
            }
        }
    }
}
