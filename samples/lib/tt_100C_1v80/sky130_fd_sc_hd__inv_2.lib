/* sky130_fd_sc_hd__inv_2 at tt_100C_1v80, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__inv_2__tt_100C_1v80") {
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
    lu_table_template ("del_1_10_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_14_18") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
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
            capacitance : 0.00424551;
            rise_capacitance : 0.0042463;
            fall_capacitance : 0.00424472;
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
            max_capacitance : 0.344248;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_10_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0139899, 0.017957, 0.0235667, 0.0289508, 0.0443267, 0.0593197, 0.103265, 0.146937, 0.276436, 0.405813, 0.791102, 1.17616", \
                            "0.0193873, 0.0229967, 0.0283373, 0.0336201, 0.0490108, 0.0641102, 0.108307, 0.152139, 0.281813, 0.411236, 0.795719, 1.18097", \
                            "0.0272366, 0.0332478, 0.0402346, 0.0458836, 0.0609236, 0.0759366, 0.120212, 0.164175, 0.294172, 0.423816, 0.808384, 1.19256", \
                            "0.0336335, 0.0414675, 0.0505655, 0.0580295, 0.0753825, 0.0902135, 0.134306, 0.178267, 0.308385, 0.438153, 0.823069, 1.20745", \
                            "0.0388593, 0.0481073, 0.0589383, 0.0678363, 0.0885553, 0.104794, 0.148659, 0.192544, 0.322663, 0.452474, 0.837576, 1.22225", \
                            "0.0490576, 0.0606426, 0.0744906, 0.0860166, 0.113005, 0.134163, 0.182281, 0.225916, 0.355809, 0.48562, 0.8709, 1.25584", \
                            "0.0580358, 0.0713188, 0.0873708, 0.10088, 0.132876, 0.158085, 0.214955, 0.259709, 0.389246, 0.51894, 0.904241, 1.28926", \
                            "0.0765465, 0.0927455, 0.112494, 0.12932, 0.169964, 0.20255, 0.276555, 0.333398, 0.467045, 0.596338, 0.981258, 1.36626", \
                            "0.0934152, 0.111866, 0.134412, 0.153699, 0.200726, 0.238935, 0.326729, 0.394447, 0.545414, 0.674294, 1.05863, 1.44344", \
                            "0.16289, 0.18822, 0.2195, 0.2464, 0.31253, 0.36726, 0.49724, 0.60061, 0.83396, 1.01205, 1.41859, 1.80173");
                }
                rise_transition ("del_1_10_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0084042, 0.0132218, 0.020379, 0.0275297, 0.0487693, 0.0700065, 0.133101, 0.196178, 0.383655, 0.57112, 1.12815, 1.68526", \
                            "0.0099511, 0.0137595, 0.0203808, 0.0275324, 0.0487728, 0.0700092, 0.133097, 0.196181, 0.383658, 0.571111, 1.12819, 1.68526", \
                            "0.0163905, 0.0209452, 0.0254441, 0.0308415, 0.049444, 0.070012, 0.133103, 0.196194, 0.383654, 0.571126, 1.12818, 1.68523", \
                            "0.021261, 0.026971, 0.033627, 0.038791, 0.054348, 0.072555, 0.133108, 0.1962, 0.383635, 0.571114, 1.12812, 1.68526", \
                            "0.025382, 0.032209, 0.040032, 0.046454, 0.061527, 0.077835, 0.134251, 0.196197, 0.383657, 0.571118, 1.12816, 1.68518", \
                            "0.033304, 0.042131, 0.052356, 0.060703, 0.079968, 0.095133, 0.143783, 0.199942, 0.383648, 0.57114, 1.12818, 1.6852", \
                            "0.040146, 0.050369, 0.062512, 0.072506, 0.095492, 0.113484, 0.158654, 0.209939, 0.384143, 0.571103, 1.12819, 1.68526", \
                            "0.054211, 0.066586, 0.081852, 0.094738, 0.124953, 0.148411, 0.201103, 0.245192, 0.399326, 0.573908, 1.12821, 1.68528", \
                            "0.067093, 0.081027, 0.098368, 0.113318, 0.149085, 0.177373, 0.240003, 0.288391, 0.427612, 0.589744, 1.12824, 1.68527", \
                            "0.12172, 0.13946, 0.16261, 0.18302, 0.23403, 0.2765, 0.37492, 0.45031, 0.61571, 0.74805, 1.19288, 1.70176");
                }
                cell_fall ("del_1_14_18") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.0022181, 0.00295043, 0.00368275, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0195861, 0.0260526, 0.0389856, 0.0582012, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.00988287, 0.0109682, 0.0120174, 0.0135208, 0.0149753, 0.016396, 0.0177918, 0.0218509, 0.0258364, 0.033713, 0.0453263, 0.0568952, 0.0799867, 0.114242, 0.14846, 0.216932, 0.420473, 0.624095", \
                            "0.012927, 0.014514, 0.0159147, 0.0177543, 0.0193747, 0.0207936, 0.0221961, 0.0262941, 0.0303201, 0.0382587, 0.0499292, 0.0615342, 0.0846702, 0.118978, 0.153248, 0.221737, 0.425162, 0.628504", \
                            "0.0159623, 0.0184106, 0.0205831, 0.0234518, 0.0260054, 0.0283243, 0.030461, 0.0360366, 0.0408196, 0.0490116, 0.0607036, 0.0723356, 0.0955126, 0.129867, 0.16417, 0.232722, 0.436251, 0.639645", \
                            "0.0173685, 0.0205185, 0.0233225, 0.0270335, 0.0303505, 0.0333735, 0.0361625, 0.0434615, 0.0497265, 0.0603525, 0.0733535, 0.0849585, 0.108119, 0.142472, 0.176782, 0.245348, 0.448958, 0.65246", \
                            "0.0178103, 0.0215293, 0.0248403, 0.0292263, 0.0331543, 0.0367363, 0.0400503, 0.0487423, 0.0562213, 0.0689123, 0.0844243, 0.0975533, 0.12083, 0.155146, 0.189443, 0.258, 0.461635, 0.665178", \
                            "0.0170086, 0.0217956, 0.0260446, 0.0316776, 0.0367216, 0.0413316, 0.0455996, 0.0568336, 0.0665446, 0.0830826, 0.103329, 0.120444, 0.149173, 0.184599, 0.21881, 0.287284, 0.490865, 0.694418", \
                            "0.0148578, 0.0205028, 0.0255188, 0.0321578, 0.0381048, 0.0435388, 0.0485748, 0.0618398, 0.0733318, 0.0929528, 0.117057, 0.137466, 0.171692, 0.213169, 0.248407, 0.316731, 0.520163, 0.723672", \
                            "0.0114642, 0.0179452, 0.0237012, 0.0313312, 0.0381602, 0.0444042, 0.0501932, 0.0654472, 0.0786712, 0.101305, 0.129181, 0.152834, 0.192539, 0.240632, 0.281099, 0.350852, 0.554019, 0.757484", \
                            "0.0074555, 0.0146545, 0.0210575, 0.0295435, 0.0371465, 0.0440985, 0.0505395, 0.0675315, 0.0822785, 0.10753, 0.138711, 0.165198, 0.209748, 0.263722, 0.309112, 0.385072, 0.58797, 0.791297", \
                            "-0.00168983, 0.00670817, 0.0141962, 0.0241342, 0.0330582, 0.0412182, 0.0487892, 0.0687692, 0.0861232, 0.115886, 0.152711, 0.184085, 0.236986, 0.30124, 0.355264, 0.445544, 0.656194, 0.859164", \
                            "-0.0133984, -0.00386738, 0.00464462, 0.0159746, 0.0261666, 0.0354976, 0.0441626, 0.0670516, 0.0869476, 0.121136, 0.163463, 0.199592, 0.260674, 0.335026, 0.397656, 0.502306, 0.735226, 0.937756", \
                            "-0.0258749, -0.0154089, -0.00602192, 0.00649508, 0.0177761, 0.0281171, 0.0377201, 0.0631461, 0.0852571, 0.123277, 0.170437, 0.210727, 0.278917, 0.362137, 0.432347, 0.549707, 0.810597, 1.0166", \
                            "-0.0388715, -0.0275915, -0.0174515, -0.00389146, 0.00834854, 0.0195685, 0.0300285, 0.0576885, 0.0817985, 0.123269, 0.174749, 0.218759, 0.293369, 0.384529, 0.461549, 0.590499, 0.876959, 1.0958", \
                            "-0.05224, -0.04027, -0.02946, -0.01497, -0.00187, 0.01017, 0.02138, 0.05109, 0.07701, 0.1216, 0.17703, 0.22446, 0.30492, 0.40335, 0.48659, 0.62615, 0.93636, 1.17272");
                }
                fall_transition ("del_1_14_18") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.0022181, 0.00295043, 0.00368275, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0195861, 0.0260526, 0.0389856, 0.0582012, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0039269, 0.0050458, 0.0062177, 0.0079584, 0.0097015, 0.0114442, 0.0131888, 0.0183677, 0.023548, 0.0339088, 0.0492965, 0.0646881, 0.095475, 0.141218, 0.186947, 0.278438, 0.55027, 0.822083", \
                            "0.0063487, 0.0074394, 0.0083144, 0.0095186, 0.0108632, 0.0122966, 0.0138081, 0.0185389, 0.0235503, 0.033912, 0.0493008, 0.0646907, 0.0954797, 0.141207, 0.186945, 0.278425, 0.550266, 0.822098", \
                            "0.0105941, 0.0122285, 0.0136539, 0.0155365, 0.0172273, 0.0187722, 0.0202254, 0.0239886, 0.0277453, 0.036219, 0.050057, 0.064798, 0.095486, 0.141209, 0.186957, 0.278416, 0.550265, 0.82211", \
                            "0.014639, 0.016773, 0.018632, 0.021064, 0.023212, 0.025172, 0.026988, 0.031779, 0.035995, 0.04334, 0.055058, 0.068066, 0.096319, 0.141213, 0.186964, 0.278421, 0.550236, 0.822112", \
                            "0.018236, 0.020769, 0.022978, 0.025866, 0.02842, 0.03074, 0.032877, 0.038482, 0.043362, 0.051821, 0.062625, 0.074182, 0.100028, 0.142176, 0.186956, 0.278444, 0.550262, 0.822092", \
                            "0.025741, 0.028985, 0.031814, 0.035521, 0.038804, 0.041786, 0.044544, 0.051733, 0.057952, 0.068586, 0.081849, 0.093349, 0.114989, 0.151648, 0.192009, 0.278864, 0.550278, 0.822099", \
                            "0.032633, 0.03644, 0.039763, 0.044117, 0.047977, 0.051481, 0.054712, 0.0632, 0.070521, 0.083046, 0.098505, 0.111824, 0.134711, 0.167152, 0.203696, 0.284327, 0.550299, 0.822124", \
                            "0.040126, 0.044475, 0.048273, 0.053263, 0.057677, 0.061696, 0.065406, 0.075135, 0.083544, 0.097901, 0.115657, 0.130833, 0.156736, 0.189218, 0.222037, 0.296347, 0.550576, 0.822102", \
                            "0.047273, 0.052093, 0.056316, 0.061862, 0.06678, 0.071241, 0.075373, 0.086172, 0.095534, 0.111531, 0.131287, 0.148159, 0.176901, 0.212444, 0.243844, 0.312579, 0.554685, 0.822191", \
                            "0.060861, 0.066472, 0.071445, 0.077951, 0.083732, 0.088981, 0.09384, 0.106523, 0.1175, 0.136312, 0.159526, 0.179349, 0.213043, 0.254431, 0.289983, 0.353423, 0.573907, 0.82616", \
                            "0.0758, 0.082149, 0.087801, 0.095254, 0.101892, 0.107911, 0.113486, 0.128055, 0.140649, 0.162169, 0.188782, 0.211588, 0.250149, 0.297574, 0.338012, 0.40715, 0.60811, 0.84409", \
                            "0.090237, 0.097178, 0.103423, 0.111666, 0.119069, 0.125763, 0.13199, 0.148228, 0.162266, 0.186209, 0.21578, 0.241143, 0.28419, 0.33682, 0.38167, 0.45812, 0.65134, 0.87288", \
                            "0.104315, 0.11179, 0.1185, 0.12747, 0.1355, 0.14282, 0.14964, 0.16738, 0.18276, 0.20887, 0.24115, 0.26881, 0.31565, 0.37321, 0.42222, 0.50508, 0.70067, 0.90885", \
                            "0.11818, 0.12606, 0.13323, 0.1428, 0.15145, 0.15933, 0.16666, 0.18583, 0.20238, 0.23058, 0.26534, 0.29506, 0.34554, 0.40747, 0.46024, 0.54957, 0.75429, 0.95114");
                }
            }
        }
    }
}
