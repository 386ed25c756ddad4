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
            capacitance : 0.00424369;
            rise_capacitance : 0.00424374;
            fall_capacitance : 0.00424364;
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
            max_capacitance : 0.299061;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_10_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0139907, 0.0179577, 0.023567, 0.0289521, 0.0443271, 0.059322, 0.103265, 0.146937, 0.276435, 0.405813, 0.791101, 1.17615", \
                            "0.0193872, 0.0229962, 0.0283367, 0.0336194, 0.049011, 0.064113, 0.108307, 0.152139, 0.281813, 0.411236, 0.795719, 1.18097", \
                            "0.0272367, 0.0332481, 0.0402349, 0.0458827, 0.0609219, 0.0759363, 0.120213, 0.16418, 0.294171, 0.423815, 0.808384, 1.19256", \
                            "0.0336345, 0.0414687, 0.0505676, 0.0580284, 0.075379, 0.090209, 0.134309, 0.178272, 0.308385, 0.438154, 0.823069, 1.20745", \
                            "0.0388595, 0.048108, 0.0589401, 0.0678395, 0.088557, 0.104795, 0.148663, 0.19255, 0.322664, 0.452474, 0.837576, 1.22225", \
                            "0.0490573, 0.0606461, 0.0744936, 0.0860196, 0.113009, 0.134163, 0.18228, 0.225925, 0.355823, 0.485633, 0.870902, 1.25583", \
                            "0.058036, 0.07132, 0.0873742, 0.100883, 0.13288, 0.158095, 0.214959, 0.259704, 0.389259, 0.518958, 0.904242, 1.28926", \
                            "0.0765465, 0.0927479, 0.112499, 0.129325, 0.16997, 0.20256, 0.276572, 0.333407, 0.467049, 0.596362, 0.981274, 1.36627", \
                            "0.0934158, 0.111867, 0.13442, 0.153703, 0.200728, 0.238931, 0.326738, 0.394458, 0.545414, 0.674304, 1.05866, 1.44348", \
                            "0.162891, 0.188221, 0.21951, 0.246397, 0.312543, 0.367249, 0.497247, 0.60063, 0.83397, 1.01203, 1.41855, 1.80179");
                }
                rise_transition ("del_1_10_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.00840101, 0.0132203, 0.0203772, 0.0275291, 0.0487709, 0.0700025, 0.133101, 0.196178, 0.383655, 0.571119, 1.12815, 1.68526", \
                            "0.00994839, 0.0137555, 0.0203767, 0.0275298, 0.0487717, 0.0700061, 0.133097, 0.196181, 0.383657, 0.571111, 1.12819, 1.68526", \
                            "0.0163842, 0.020946, 0.0254334, 0.0308357, 0.0494298, 0.0700084, 0.133098, 0.196177, 0.383654, 0.571126, 1.12818, 1.68523", \
                            "0.0212457, 0.0269677, 0.0336128, 0.0387746, 0.0543345, 0.0725322, 0.133103, 0.196191, 0.383635, 0.571114, 1.12812, 1.68525", \
                            "0.0253739, 0.0321956, 0.0400139, 0.0464311, 0.0615366, 0.0778325, 0.134217, 0.196185, 0.383657, 0.571118, 1.12816, 1.68518", \
                            "0.0333066, 0.0421121, 0.0523499, 0.0606765, 0.0799504, 0.095097, 0.143744, 0.19988, 0.383661, 0.57112, 1.12818, 1.6852", \
                            "0.0401307, 0.0503536, 0.0625025, 0.0725001, 0.0954731, 0.113443, 0.158578, 0.20983, 0.384142, 0.571092, 1.12819, 1.68526", \
                            "0.0541898, 0.0665657, 0.0818108, 0.0947052, 0.124928, 0.148391, 0.201004, 0.245152, 0.39924, 0.573833, 1.1282, 1.68526", \
                            "0.0670705, 0.0809801, 0.0983299, 0.113255, 0.14906, 0.177274, 0.239893, 0.2883, 0.427559, 0.589522, 1.12817, 1.68527", \
                            "0.121669, 0.139429, 0.16251, 0.182929, 0.233974, 0.276382, 0.374766, 0.450154, 0.615602, 0.74766, 1.19255, 1.70131");
                }
                cell_fall ("del_1_14_18") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.0022181, 0.00295043, 0.00368275, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0195861, 0.0260526, 0.0389856, 0.0582012, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.00988053, 0.010968, 0.0120171, 0.0135206, 0.0149756, 0.0163962, 0.0177922, 0.0218515, 0.0258374, 0.0337149, 0.0453263, 0.0568952, 0.0799867, 0.114242, 0.148459, 0.216932, 0.420473, 0.624094", \
                            "0.0129271, 0.0145141, 0.0159154, 0.0177546, 0.0193746, 0.0207934, 0.0221963, 0.0262939, 0.0303204, 0.0382603, 0.0499301, 0.0615363, 0.0846729, 0.118978, 0.153248, 0.221737, 0.425163, 0.628504", \
                            "0.0159628, 0.0184109, 0.020584, 0.0234519, 0.0260054, 0.028325, 0.0304621, 0.0360383, 0.0408206, 0.049011, 0.060704, 0.0723374, 0.0955176, 0.129866, 0.164169, 0.232722, 0.43625, 0.639644", \
                            "0.0173685, 0.0205192, 0.0233223, 0.0270343, 0.0303518, 0.0333728, 0.0361632, 0.043462, 0.0497297, 0.0603531, 0.0733538, 0.0849579, 0.108122, 0.142474, 0.176785, 0.245355, 0.448958, 0.65246", \
                            "0.0178101, 0.0215307, 0.02484, 0.0292267, 0.0331534, 0.0367369, 0.0400517, 0.0487421, 0.0562225, 0.0689167, 0.0844298, 0.0975571, 0.120831, 0.155148, 0.189446, 0.25801, 0.461635, 0.665179", \
                            "0.0170102, 0.0217951, 0.0260455, 0.0316779, 0.0367218, 0.0413326, 0.0456015, 0.0568343, 0.0665419, 0.0830832, 0.103332, 0.120451, 0.149171, 0.184601, 0.21881, 0.287294, 0.490867, 0.694428", \
                            "0.0148582, 0.0205041, 0.0255183, 0.0321594, 0.0381057, 0.0435417, 0.0485748, 0.0618408, 0.0733316, 0.0929528, 0.117058, 0.137466, 0.171698, 0.213176, 0.248406, 0.316737, 0.520166, 0.723693", \
                            "0.0114627, 0.0179449, 0.023703, 0.0313297, 0.0381616, 0.0444062, 0.0501925, 0.065446, 0.0786673, 0.101305, 0.129182, 0.152831, 0.192539, 0.240637, 0.281111, 0.350854, 0.554026, 0.757484", \
                            "0.0074581, 0.0146566, 0.0210583, 0.0295456, 0.0371456, 0.0440985, 0.0505453, 0.0675338, 0.0822741, 0.107531, 0.138713, 0.165197, 0.209749, 0.263725, 0.309119, 0.385103, 0.587988, 0.79132", \
                            "-0.00168943, 0.00671187, 0.014197, 0.024137, 0.0330563, 0.0412201, 0.0487897, 0.0687766, 0.0861259, 0.115886, 0.152712, 0.184085, 0.236986, 0.301242, 0.355265, 0.445559, 0.656189, 0.859187", \
                            "-0.0133975, -0.00386798, 0.00464652, 0.0159786, 0.0261649, 0.0354998, 0.0441668, 0.0670533, 0.0869551, 0.121133, 0.163471, 0.199592, 0.260674, 0.335028, 0.397643, 0.502322, 0.735239, 0.937768", \
                            "-0.0258743, -0.0154068, -0.00602282, 0.00650298, 0.0177728, 0.0281225, 0.0377282, 0.0631428, 0.0852621, 0.123277, 0.170446, 0.210733, 0.278921, 0.362137, 0.432345, 0.549711, 0.810615, 1.01664", \
                            "-0.0388755, -0.0275975, -0.0174495, -0.00388946, 0.00833954, 0.0195775, 0.0300305, 0.0576945, 0.0817925, 0.123286, 0.174749, 0.218765, 0.29336, 0.384532, 0.461549, 0.590483, 0.876955, 1.09581", \
                            "-0.052246, -0.040261, -0.029446, -0.014952, -0.001866, 0.010176, 0.021392, 0.051089, 0.076996, 0.121612, 0.177045, 0.224459, 0.304918, 0.403347, 0.486586, 0.626148, 0.936345, 1.17275");
                }
                fall_transition ("del_1_14_18") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.374419, 0.466527, 0.650743, 0.863057, 1.07537, 1.28769, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.0022181, 0.00295043, 0.00368275, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0195861, 0.0260526, 0.0389856, 0.0582012, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.00390717, 0.00504238, 0.00621392, 0.00795672, 0.00969958, 0.0114425, 0.0131859, 0.0183652, 0.0235456, 0.0339041, 0.0492966, 0.0646885, 0.0954754, 0.141217, 0.186946, 0.278438, 0.55027, 0.82208", \
                            "0.00634544, 0.00743579, 0.00830737, 0.00951106, 0.0108573, 0.0122931, 0.0138, 0.0185348, 0.0235467, 0.0339064, 0.0492995, 0.0646911, 0.0954756, 0.141207, 0.186946, 0.278425, 0.550265, 0.822101", \
                            "0.0105919, 0.0122221, 0.0136518, 0.0155331, 0.0172189, 0.018765, 0.0202128, 0.0239765, 0.0277414, 0.0362031, 0.0500493, 0.0647835, 0.0954757, 0.14121, 0.186957, 0.278418, 0.550266, 0.822106", \
                            "0.0146377, 0.0167694, 0.018628, 0.0210577, 0.0232138, 0.0251733, 0.0269857, 0.0317751, 0.0359838, 0.0433246, 0.055053, 0.0680627, 0.0962869, 0.141213, 0.186953, 0.278422, 0.550236, 0.822108", \
                            "0.0182316, 0.0207651, 0.0229779, 0.0258619, 0.0284176, 0.0307353, 0.032876, 0.0384784, 0.0433601, 0.0517999, 0.0626078, 0.0741575, 0.099984, 0.142163, 0.186962, 0.278433, 0.550263, 0.822091", \
                            "0.0257386, 0.028981, 0.0318142, 0.0355165, 0.0388032, 0.0417827, 0.0445389, 0.0517309, 0.0579465, 0.0685993, 0.0818327, 0.0933306, 0.114965, 0.151644, 0.191978, 0.278819, 0.550252, 0.822111", \
                            "0.0326278, 0.0364361, 0.039757, 0.0441092, 0.0479672, 0.0514749, 0.0547188, 0.0631968, 0.0705288, 0.083046, 0.0985056, 0.111814, 0.134674, 0.167093, 0.203663, 0.284322, 0.550274, 0.822107", \
                            "0.0401182, 0.0444685, 0.0482734, 0.053255, 0.057681, 0.0616927, 0.0654052, 0.0751318, 0.0835428, 0.0979039, 0.115655, 0.13083, 0.156711, 0.189138, 0.221989, 0.296307, 0.55057, 0.822112", \
                            "0.0472711, 0.0520851, 0.0563135, 0.0618557, 0.0667739, 0.0712348, 0.0753704, 0.0861646, 0.0955321, 0.111532, 0.131289, 0.148159, 0.176902, 0.212402, 0.243808, 0.31258, 0.554659, 0.822132", \
                            "0.0608472, 0.0664727, 0.0714331, 0.0779294, 0.0837257, 0.0889706, 0.0938129, 0.106518, 0.117481, 0.136313, 0.159519, 0.179349, 0.213043, 0.254427, 0.289948, 0.353305, 0.573727, 0.826069", \
                            "0.0757807, 0.0821343, 0.0877788, 0.0952354, 0.101871, 0.107909, 0.113466, 0.128048, 0.140641, 0.162147, 0.188787, 0.211592, 0.250154, 0.297525, 0.338003, 0.40709, 0.608124, 0.844103", \
                            "0.090199, 0.0971546, 0.103387, 0.111655, 0.119036, 0.12575, 0.131974, 0.148223, 0.162241, 0.186206, 0.215785, 0.24111, 0.284191, 0.33681, 0.381671, 0.458126, 0.651302, 0.872806", \
                            "0.104293, 0.111735, 0.118466, 0.127443, 0.135482, 0.142825, 0.149608, 0.167376, 0.182735, 0.20887, 0.241168, 0.268763, 0.315681, 0.373202, 0.422215, 0.50513, 0.70061, 0.908836", \
                            "0.118151, 0.126027, 0.133188, 0.14277, 0.151394, 0.159304, 0.166641, 0.185804, 0.202363, 0.230601, 0.265323, 0.295067, 0.345538, 0.407477, 0.460245, 0.549568, 0.754259, 0.950946");
                }
            }
        }
    }
}
