/* sky130_fd_sc_hd__mux2i_1 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__mux2i_1__tt_1v50_085C") {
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
    lu_table_template ("del_1_10_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096;
        cell_footprint : "sky130_fd_sc_hd__mux2i";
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
        pin ("A0") {
            direction : "input";
            clock : "false";
            capacitance : 0.00202091;
            rise_capacitance : 0.00202102;
            fall_capacitance : 0.00202081;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            clock : "false";
            capacitance : 0.00202081;
            rise_capacitance : 0.00202089;
            fall_capacitance : 0.00202073;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            direction : "input";
            clock : "false";
            capacitance : 0.00397115;
            rise_capacitance : 0.00397894;
            fall_capacitance : 0.00396337;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.0500758;
            max_transition : 1.5;
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_10_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.080389, 0.0948485, 0.126919, 0.162831, 0.198386, 0.279147, 0.35986, 0.543787, 0.72762, 1.56945", \
                            "0.0833265, 0.0980031, 0.130515, 0.166809, 0.202607, 0.283786, 0.36444, 0.548359, 0.731747, 1.57381", \
                            "0.0932382, 0.107877, 0.140571, 0.177185, 0.213298, 0.295046, 0.376092, 0.560682, 0.744583, 1.58446", \
                            "0.121284, 0.135575, 0.167829, 0.204302, 0.240451, 0.322516, 0.403931, 0.589239, 0.773716, 1.61566", \
                            "0.155241, 0.170185, 0.201746, 0.237848, 0.273774, 0.355645, 0.437073, 0.622628, 0.807384, 1.65041", \
                            "0.184235, 0.202034, 0.236787, 0.272426, 0.308112, 0.389657, 0.470942, 0.656459, 0.841315, 1.68492", \
                            "0.239128, 0.262468, 0.307813, 0.351234, 0.389105, 0.469799, 0.550613, 0.735644, 0.920397, 1.76448", \
                            "0.284336, 0.3124, 0.366814, 0.418709, 0.463738, 0.551227, 0.631545, 0.815924, 1.00036, 1.84429", \
                            "0.369257, 0.4063, 0.478139, 0.5466, 0.605753, 0.719902, 0.81574, 1.00328, 1.18678, 2.02932", \
                            "0.439362, 0.483611, 0.569821, 0.652107, 0.723223, 0.860182, 0.974675, 1.1905, 1.37499, 2.21554");
                }
                rise_transition ("del_1_10_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.0675271, 0.0859839, 0.128043, 0.176054, 0.223968, 0.333582, 0.443112, 0.693825, 0.944384, 2.09206", \
                            "0.0675326, 0.0859783, 0.128042, 0.176057, 0.22397, 0.333596, 0.443115, 0.693818, 0.944405, 2.092", \
                            "0.0675021, 0.0859725, 0.128042, 0.176057, 0.223968, 0.333603, 0.443117, 0.693828, 0.944404, 2.09213", \
                            "0.0691927, 0.0864336, 0.127952, 0.176047, 0.223961, 0.333596, 0.443117, 0.693784, 0.944391, 2.0921", \
                            "0.0808624, 0.0955888, 0.132109, 0.176935, 0.223857, 0.333585, 0.443084, 0.693783, 0.944405, 2.09207", \
                            "0.0960947, 0.110378, 0.142794, 0.183823, 0.227466, 0.333522, 0.443098, 0.693814, 0.94441, 2.09205", \
                            "0.124053, 0.142908, 0.179275, 0.213455, 0.250785, 0.344871, 0.44648, 0.693831, 0.944413, 2.09211", \
                            "0.14997, 0.171749, 0.212871, 0.252131, 0.285816, 0.369818, 0.463091, 0.696266, 0.944418, 2.09214", \
                            "0.202535, 0.230685, 0.282561, 0.330687, 0.372312, 0.453759, 0.531673, 0.735013, 0.960346, 2.09204", \
                            "0.247484, 0.281564, 0.343773, 0.400455, 0.448641, 0.541936, 0.622185, 0.802328, 1.00744, 2.09217");
                }
                cell_fall ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.051954, 0.0723366");
                    values ("0.0357804, 0.0417535, 0.0483224, 0.0547175, 0.0690112, 0.0830403, 0.114744, 0.146168, 0.217794, 0.289188, 0.452727, 0.616072", \
                            "0.0407272, 0.0467616, 0.0533873, 0.0598294, 0.07421, 0.0883035, 0.120107, 0.151601, 0.223313, 0.294763, 0.458113, 0.621023", \
                            "0.052321, 0.0583371, 0.0650063, 0.0715047, 0.085998, 0.100175, 0.132108, 0.16369, 0.235536, 0.307085, 0.470602, 0.633843", \
                            "0.0658502, 0.0722308, 0.0787247, 0.0851413, 0.0996281, 0.113852, 0.145881, 0.177525, 0.249462, 0.321072, 0.484702, 0.648063", \
                            "0.0768791, 0.084419, 0.0920965, 0.0990476, 0.113448, 0.127627, 0.159688, 0.191374, 0.263373, 0.335024, 0.498716, 0.662135", \
                            "0.0967097, 0.106516, 0.116497, 0.125518, 0.143714, 0.159583, 0.19177, 0.223444, 0.295503, 0.367203, 0.530978, 0.694469", \
                            "0.112107, 0.123821, 0.135753, 0.146526, 0.168246, 0.187121, 0.223905, 0.255782, 0.327765, 0.399464, 0.563265, 0.726784", \
                            "0.138621, 0.154044, 0.169753, 0.183937, 0.212486, 0.237244, 0.2852, 0.325606, 0.4027, 0.474203, 0.637883, 0.801377", \
                            "0.157911, 0.176484, 0.195407, 0.21248, 0.246833, 0.276574, 0.33408, 0.382334, 0.473618, 0.549489, 0.712814, 0.876176", \
                            "0.187412, 0.212175, 0.237385, 0.260143, 0.305822, 0.345294, 0.421367, 0.484907, 0.604361, 0.70266, 0.886613, 1.04943", \
                            "0.204915, 0.234888, 0.265433, 0.293027, 0.348388, 0.39618, 0.488135, 0.564712, 0.708197, 0.825734, 1.04422, 1.22343");
                }
                fall_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.051954, 0.0723366");
                    values ("0.0264181, 0.0334587, 0.0414708, 0.0494517, 0.0676907, 0.0858914, 0.127569, 0.169202, 0.264579, 0.359889, 0.578228, 0.796536", \
                            "0.0263713, 0.0334298, 0.0414497, 0.0494382, 0.0676836, 0.0858909, 0.12756, 0.169202, 0.264564, 0.359886, 0.578211, 0.796488", \
                            "0.0263641, 0.0331893, 0.0411847, 0.0492789, 0.0676221, 0.0858585, 0.127555, 0.16921, 0.264566, 0.359899, 0.578253, 0.796478", \
                            "0.0305589, 0.0363582, 0.043356, 0.0506058, 0.0678522, 0.0857066, 0.12752, 0.169198, 0.264579, 0.359909, 0.578224, 0.796507", \
                            "0.0360654, 0.0423819, 0.0484949, 0.0549585, 0.0707293, 0.0873831, 0.127509, 0.169169, 0.264577, 0.359913, 0.578256, 0.796528", \
                            "0.0472424, 0.0548608, 0.0625823, 0.0696356, 0.0838207, 0.0979629, 0.133419, 0.171566, 0.264532, 0.359909, 0.578218, 0.796503", \
                            "0.0577684, 0.0665645, 0.0753677, 0.0833198, 0.0994812, 0.113843, 0.145353, 0.180176, 0.267149, 0.359926, 0.578258, 0.796545", \
                            "0.0799359, 0.0911934, 0.102288, 0.112142, 0.131791, 0.148963, 0.183112, 0.213362, 0.288317, 0.371601, 0.57878, 0.796542", \
                            "0.0999605, 0.113478, 0.126658, 0.138252, 0.161098, 0.180765, 0.219326, 0.252834, 0.321901, 0.396933, 0.589289, 0.797806", \
                            "0.141319, 0.159369, 0.176826, 0.192027, 0.221474, 0.246398, 0.294076, 0.334603, 0.413544, 0.482406, 0.646465, 0.83205", \
                            "0.178403, 0.200522, 0.221768, 0.240155, 0.275532, 0.305135, 0.361035, 0.407775, 0.497554, 0.574422, 0.730312, 0.896328");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_10_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.080223, 0.0947058, 0.126804, 0.162734, 0.19829, 0.279069, 0.359792, 0.543714, 0.727549, 1.56939", \
                            "0.0832374, 0.0979366, 0.130474, 0.166782, 0.202589, 0.283779, 0.364438, 0.548364, 0.731738, 1.57381", \
                            "0.0931893, 0.107851, 0.140571, 0.177204, 0.213325, 0.295083, 0.376133, 0.560728, 0.744631, 1.5845", \
                            "0.121236, 0.135543, 0.167833, 0.204328, 0.24049, 0.322571, 0.403994, 0.589311, 0.773792, 1.61573", \
                            "0.155235, 0.17018, 0.201733, 0.237862, 0.273806, 0.355698, 0.437137, 0.622704, 0.807467, 1.6505", \
                            "0.184232, 0.202036, 0.236788, 0.272424, 0.308132, 0.389702, 0.471001, 0.656535, 0.841399, 1.68502", \
                            "0.239133, 0.262483, 0.307827, 0.351247, 0.389113, 0.469822, 0.550656, 0.735711, 0.920475, 1.76457", \
                            "0.284349, 0.312416, 0.366837, 0.418729, 0.463757, 0.551237, 0.631569, 0.815978, 1.00043, 1.84439", \
                            "0.369274, 0.406314, 0.478163, 0.546624, 0.605777, 0.719927, 0.815758, 1.00331, 1.18683, 2.0294", \
                            "0.439381, 0.483638, 0.56985, 0.652136, 0.723254, 0.860211, 0.974702, 1.19052, 1.37502, 2.21561");
                }
                rise_transition ("del_1_10_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.0677461, 0.0862016, 0.128256, 0.176269, 0.224185, 0.3338, 0.443322, 0.69404, 0.944604, 2.09227", \
                            "0.0677439, 0.0861955, 0.128258, 0.176268, 0.22419, 0.333811, 0.443327, 0.694034, 0.944619, 2.09223", \
                            "0.0676771, 0.0861676, 0.128253, 0.176261, 0.224175, 0.333814, 0.44333, 0.694042, 0.94462, 2.09235", \
                            "0.0692594, 0.0865262, 0.128098, 0.176244, 0.224171, 0.333811, 0.443329, 0.694001, 0.94461, 2.09232", \
                            "0.0808894, 0.0956425, 0.132209, 0.177068, 0.224016, 0.333797, 0.4433, 0.693994, 0.944622, 2.0923", \
                            "0.0961302, 0.110407, 0.142864, 0.183931, 0.227575, 0.333697, 0.443311, 0.694026, 0.944625, 2.09228", \
                            "0.124101, 0.142944, 0.179313, 0.213515, 0.250874, 0.345005, 0.446641, 0.694044, 0.944628, 2.09234", \
                            "0.150019, 0.1718, 0.212913, 0.252171, 0.28587, 0.369921, 0.463224, 0.696484, 0.944632, 2.09237", \
                            "0.202587, 0.230733, 0.282609, 0.330721, 0.372352, 0.453808, 0.531755, 0.735148, 0.960511, 2.09226", \
                            "0.247536, 0.281614, 0.34381, 0.400491, 0.448672, 0.541981, 0.622234, 0.802425, 1.00757, 2.09239");
                }
                cell_fall ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.051954, 0.0723366");
                    values ("0.0360535, 0.0420208, 0.0485826, 0.0549703, 0.0692488, 0.0832655, 0.11495, 0.146363, 0.217976, 0.289367, 0.452905, 0.61624", \
                            "0.0409199, 0.0469534, 0.0535746, 0.0600119, 0.0743803, 0.0884632, 0.120249, 0.151732, 0.223431, 0.294876, 0.458221, 0.621122", \
                            "0.0524194, 0.0584512, 0.0651265, 0.0716249, 0.0861115, 0.100279, 0.132196, 0.163766, 0.235599, 0.307141, 0.470653, 0.633892", \
                            "0.0658911, 0.0722811, 0.0787931, 0.0852241, 0.0997185, 0.113937, 0.145949, 0.17758, 0.249502, 0.321104, 0.484725, 0.648083", \
                            "0.076902, 0.0844485, 0.0921334, 0.0990927, 0.113518, 0.127703, 0.159751, 0.191423, 0.263403, 0.335045, 0.498727, 0.662141", \
                            "0.0967159, 0.106525, 0.11651, 0.125534, 0.14374, 0.159621, 0.19183, 0.223495, 0.295531, 0.367218, 0.530978, 0.694463", \
                            "0.112106, 0.123821, 0.135754, 0.146531, 0.168256, 0.187139, 0.223941, 0.255835, 0.327799, 0.399482, 0.563264, 0.726775", \
                            "0.138615, 0.154036, 0.169747, 0.183929, 0.212481, 0.237243, 0.285209, 0.325625, 0.402745, 0.474236, 0.637889, 0.801369", \
                            "0.157902, 0.176472, 0.195394, 0.212468, 0.246823, 0.276565, 0.334078, 0.382339, 0.473639, 0.549529, 0.712833, 0.876178", \
                            "0.187401, 0.212164, 0.237373, 0.260131, 0.305808, 0.34528, 0.421355, 0.484897, 0.604361, 0.70267, 0.886648, 1.04945", \
                            "0.204906, 0.234871, 0.265417, 0.293013, 0.34837, 0.396163, 0.488119, 0.564696, 0.708187, 0.825731, 1.04423, 1.22346");
                }
                fall_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.051954, 0.0723366");
                    values ("0.0263967, 0.0334124, 0.0413943, 0.0493567, 0.0675565, 0.0857388, 0.127381, 0.16901, 0.264372, 0.359673, 0.578002, 0.796315", \
                            "0.0263767, 0.0334007, 0.0413907, 0.0493495, 0.0675568, 0.0857403, 0.127376, 0.169009, 0.26436, 0.359679, 0.577998, 0.796257", \
                            "0.0264119, 0.0332158, 0.04119, 0.0492512, 0.0675325, 0.0857278, 0.127377, 0.169017, 0.264361, 0.35968, 0.578031, 0.796261", \
                            "0.03059, 0.0363893, 0.0433717, 0.0506034, 0.0678098, 0.0856295, 0.127371, 0.169014, 0.26437, 0.359697, 0.578009, 0.796279", \
                            "0.0360761, 0.0423934, 0.0485132, 0.0549685, 0.0707071, 0.0873296, 0.127399, 0.169008, 0.264373, 0.359691, 0.578037, 0.796302", \
                            "0.0472333, 0.0548557, 0.0625816, 0.0696355, 0.0838213, 0.0979452, 0.133351, 0.171462, 0.264364, 0.3597, 0.577994, 0.796286", \
                            "0.0577533, 0.0665533, 0.0753559, 0.0833122, 0.0994761, 0.113837, 0.145314, 0.180101, 0.267012, 0.359748, 0.57804, 0.796321", \
                            "0.0799123, 0.0911704, 0.102268, 0.112127, 0.13178, 0.148953, 0.183098, 0.213333, 0.288232, 0.371477, 0.578599, 0.796321", \
                            "0.0999385, 0.113458, 0.126636, 0.138236, 0.161084, 0.18075, 0.219315, 0.252818, 0.321849, 0.396844, 0.589137, 0.797617", \
                            "0.141296, 0.159343, 0.176804, 0.192005, 0.221457, 0.246378, 0.294062, 0.334588, 0.413522, 0.482368, 0.646369, 0.831913", \
                            "0.178379, 0.2005, 0.221745, 0.240133, 0.275511, 0.305119, 0.361019, 0.407758, 0.497537, 0.574396, 0.730251, 0.896343");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.0930173, 0.106833, 0.137979, 0.208263, 0.368175, 0.735493, 1.57712", \
                            "0.0983156, 0.112342, 0.14378, 0.214549, 0.37514, 0.741139, 1.58274", \
                            "0.111823, 0.125905, 0.157523, 0.22865, 0.38968, 0.756943, 1.59469", \
                            "0.141567, 0.155583, 0.187162, 0.258447, 0.420024, 0.788011, 1.62939", \
                            "0.20321, 0.21938, 0.252775, 0.324042, 0.485792, 0.85435, 1.69653", \
                            "0.30903, 0.332256, 0.378743, 0.467575, 0.635869, 1.00503, 1.8479", \
                            "0.475622, 0.514246, 0.588921, 0.722197, 0.9504, 1.35076, 2.19555");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.0675381, 0.0858592, 0.127698, 0.223345, 0.442249, 0.943422, 2.09118", \
                            "0.0675491, 0.0858635, 0.127694, 0.22335, 0.442243, 0.943388, 2.09108", \
                            "0.0675701, 0.0858858, 0.12772, 0.223393, 0.442289, 0.943433, 2.09101", \
                            "0.0679664, 0.0861323, 0.127909, 0.223608, 0.442543, 0.943623, 2.09099", \
                            "0.083204, 0.0987723, 0.135945, 0.225799, 0.44281, 0.943933, 2.0916", \
                            "0.125608, 0.144001, 0.182541, 0.262386, 0.45655, 0.944148, 2.0918", \
                            "0.219457, 0.243172, 0.290511, 0.382177, 0.564364, 0.989325, 2.09205");
                }
                cell_fall ("del_1_9_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.0394589, 0.0452418, 0.051658, 0.0579436, 0.0720753, 0.0860059, 0.117583, 0.148934, 0.220417, 0.291833, 0.618418", \
                            "0.0446689, 0.0504826, 0.0569211, 0.0632214, 0.0773775, 0.0913249, 0.122936, 0.154323, 0.225857, 0.297428, 0.62335", \
                            "0.0556274, 0.0614757, 0.0679583, 0.0742976, 0.0885168, 0.102506, 0.134175, 0.165605, 0.237277, 0.30875, 0.635886", \
                            "0.0781158, 0.084887, 0.0920767, 0.0988528, 0.113349, 0.127422, 0.159231, 0.190742, 0.262515, 0.334048, 0.66103", \
                            "0.115857, 0.12539, 0.135242, 0.144298, 0.163105, 0.180185, 0.215619, 0.248071, 0.320209, 0.391922, 0.719225", \
                            "0.146805, 0.159437, 0.172355, 0.184093, 0.207954, 0.229015, 0.271299, 0.308869, 0.386057, 0.45819, 0.786048", \
                            "0.170396, 0.185838, 0.201588, 0.215843, 0.244611, 0.26968, 0.318934, 0.361586, 0.447106, 0.523713, 0.852652", \
                            "0.208755, 0.230048, 0.251695, 0.271167, 0.310208, 0.343887, 0.408797, 0.463335, 0.568038, 0.658126, 1.00537", \
                            "0.233805, 0.2603, 0.287181, 0.311353, 0.359638, 0.401076, 0.48039, 0.546282, 0.670288, 0.773917, 1.15512");
                }
                fall_transition ("del_1_9_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00188521, 0.00262482, 0.00431942, 0.00601401, 0.00989671, 0.0137794, 0.0226754, 0.0315714, 0.0723366");
                    values ("0.0264039, 0.0334023, 0.0413747, 0.0493234, 0.0675081, 0.0856766, 0.127299, 0.168907, 0.264239, 0.359576, 0.796189", \
                            "0.0263961, 0.033397, 0.0413688, 0.0493204, 0.0675091, 0.0856819, 0.1273, 0.168912, 0.264254, 0.359571, 0.796097", \
                            "0.0265585, 0.0334017, 0.0413399, 0.0493048, 0.0675181, 0.0856998, 0.127337, 0.168946, 0.264293, 0.359583, 0.796155", \
                            "0.0323166, 0.0386988, 0.0456933, 0.0528733, 0.0697611, 0.0870482, 0.127571, 0.168988, 0.264326, 0.359648, 0.796218", \
                            "0.0483406, 0.0557173, 0.0636003, 0.0711279, 0.087488, 0.103212, 0.138879, 0.17652, 0.266718, 0.359978, 0.796224", \
                            "0.0663374, 0.0750277, 0.0840908, 0.0925209, 0.110337, 0.126951, 0.162902, 0.197363, 0.280231, 0.36822, 0.796262", \
                            "0.0833591, 0.0933968, 0.103681, 0.113078, 0.132584, 0.150355, 0.187832, 0.223174, 0.301555, 0.384194, 0.798195", \
                            "0.120164, 0.133001, 0.14593, 0.157552, 0.180994, 0.201671, 0.243512, 0.281516, 0.362316, 0.439978, 0.8212", \
                            "0.154534, 0.169907, 0.185277, 0.19897, 0.226164, 0.249696, 0.296325, 0.337419, 0.422367, 0.501998, 0.862221");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.114769, 0.128682, 0.159915, 0.230227, 0.390363, 0.758381, 1.59922", \
                            "0.120895, 0.134936, 0.166346, 0.237076, 0.397809, 0.765294, 1.60674", \
                            "0.133102, 0.14723, 0.178852, 0.249914, 0.410628, 0.777864, 1.62147", \
                            "0.155409, 0.16955, 0.201295, 0.27265, 0.434178, 0.802146, 1.64733", \
                            "0.189006, 0.203204, 0.235113, 0.306655, 0.468426, 0.837444, 1.68069", \
                            "0.235938, 0.250126, 0.281951, 0.353593, 0.515777, 0.884725, 1.72825", \
                            "0.290277, 0.304769, 0.336786, 0.408349, 0.570407, 0.93949, 1.78303");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.0671023, 0.0854408, 0.127301, 0.222968, 0.441862, 0.943157, 2.0909", \
                            "0.0674563, 0.0858295, 0.127774, 0.223487, 0.442401, 0.943692, 2.09121", \
                            "0.0676614, 0.0860756, 0.128076, 0.223922, 0.442915, 0.944043, 2.09193", \
                            "0.0677691, 0.0861782, 0.128194, 0.224093, 0.443171, 0.944356, 2.09199", \
                            "0.068325, 0.0867722, 0.128688, 0.224415, 0.443275, 0.944518, 2.09215", \
                            "0.0689158, 0.0871466, 0.128964, 0.224833, 0.44382, 0.944801, 2.09224", \
                            "0.072787, 0.090234, 0.13079, 0.225419, 0.44416, 0.945336, 2.09268");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.088287, 0.0943364, 0.107381, 0.135705, 0.198691, 0.341613, 0.668371", \
                            "0.0938269, 0.0998827, 0.112937, 0.14129, 0.204379, 0.347351, 0.673738", \
                            "0.107815, 0.113885, 0.126964, 0.155353, 0.218513, 0.361733, 0.688925", \
                            "0.141229, 0.147342, 0.160495, 0.188982, 0.25224, 0.395564, 0.722528", \
                            "0.204017, 0.210378, 0.223943, 0.252929, 0.316409, 0.459802, 0.787084", \
                            "0.305466, 0.312256, 0.326515, 0.356317, 0.420551, 0.564594, 0.891831", \
                            "0.465677, 0.473654, 0.489733, 0.521649, 0.587407, 0.73171, 1.05961");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0011456, 0.00262482, 0.00601401, 0.0137794, 0.0315714, 0.0723366");
                    values ("0.0278012, 0.0346973, 0.0503661, 0.0863148, 0.169219, 0.359746, 0.796376", \
                            "0.0278197, 0.0347159, 0.0503916, 0.0863508, 0.169277, 0.35984, 0.796461", \
                            "0.0278341, 0.0347283, 0.050408, 0.0863682, 0.16931, 0.359887, 0.796491", \
                            "0.0279003, 0.0347856, 0.0504471, 0.0863915, 0.16931, 0.359879, 0.796517", \
                            "0.0293095, 0.0361739, 0.0517412, 0.0872527, 0.169586, 0.359919, 0.79651", \
                            "0.0325023, 0.0392364, 0.0544608, 0.0893983, 0.171066, 0.360698, 0.796651", \
                            "0.041069, 0.047637, 0.06213, 0.09525, 0.174049, 0.361766, 0.797758");
                }
            }
        }
    }
}
