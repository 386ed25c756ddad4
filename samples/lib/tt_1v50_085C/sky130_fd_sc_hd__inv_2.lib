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
            capacitance : 0.00404163;
            rise_capacitance : 0.00404174;
            fall_capacitance : 0.00404152;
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
                cell_rise ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.344248");
                    values ("0.0189623, 0.0219052, 0.024726, 0.0326506, 0.0401956, 0.0617901, 0.0829477, 0.145172, 0.20713, 0.390771, 0.575184, 1.67038", \
                            "0.024947, 0.0276811, 0.0303631, 0.0381206, 0.0456662, 0.0674492, 0.0887782, 0.151342, 0.213497, 0.397432, 0.581004, 1.67538", \
                            "0.0385676, 0.0420046, 0.0449186, 0.0523296, 0.0596956, 0.0813396, 0.102731, 0.165569, 0.227931, 0.412449, 0.59653, 1.68791", \
                            "0.0502575, 0.0549505, 0.0590095, 0.0688625, 0.0766275, 0.0980225, 0.119324, 0.182178, 0.244634, 0.429408, 0.613706, 1.70634", \
                            "0.0599753, 0.0657743, 0.0707883, 0.0829083, 0.0925933, 0.115018, 0.136201, 0.198968, 0.261445, 0.446359, 0.630783, 1.72406", \
                            "0.0782686, 0.0863006, 0.0932256, 0.109918, 0.123175, 0.153, 0.175646, 0.238106, 0.300495, 0.485486, 0.670026, 1.76439", \
                            "0.0932598, 0.103206, 0.111793, 0.13247, 0.148873, 0.185574, 0.213276, 0.277587, 0.339842, 0.524758, 0.709329, 1.80424", \
                            "0.121295, 0.134923, 0.146716, 0.175228, 0.197852, 0.248344, 0.286209, 0.367996, 0.431146, 0.615687, 0.800187, 1.89556", \
                            "0.144515, 0.161076, 0.175509, 0.210551, 0.238483, 0.300917, 0.347623, 0.448094, 0.522024, 0.707004, 0.891334, 1.98671", \
                            "0.189427, 0.211207, 0.230337, 0.277447, 0.315397, 0.400957, 0.465197, 0.602937, 0.703557, 0.918337, 1.10223, 2.19684", \
                            "0.22826, 0.25396, 0.27671, 0.33325, 0.37925, 0.48397, 0.56319, 0.73318, 0.85701, 1.11956, 1.31376, 2.40731");
                }
                rise_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00099289, 0.00148578, 0.00295043, 0.00441507, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.344248");
                    values ("0.0114763, 0.0148504, 0.0182283, 0.028254, 0.0382761, 0.0680406, 0.0978062, 0.186251, 0.274684, 0.537482, 0.800257, 2.36207", \
                            "0.0114776, 0.0148534, 0.0182315, 0.0282547, 0.0382778, 0.0680436, 0.0978057, 0.186243, 0.274687, 0.537473, 0.800285, 2.362", \
                            "0.0165855, 0.0186282, 0.0210224, 0.02927, 0.038452, 0.068053, 0.097822, 0.186252, 0.274683, 0.537466, 0.800285, 2.36199", \
                            "0.023274, 0.026253, 0.02887, 0.034959, 0.042506, 0.06872, 0.097833, 0.186249, 0.274695, 0.537462, 0.800277, 2.36208", \
                            "0.028936, 0.032443, 0.035506, 0.042934, 0.049059, 0.072173, 0.098947, 0.186256, 0.274695, 0.537458, 0.800281, 2.36197", \
                            "0.040899, 0.045479, 0.049463, 0.059099, 0.067006, 0.086074, 0.108487, 0.187409, 0.274744, 0.537475, 0.800302, 2.36206", \
                            "0.051552, 0.057206, 0.062062, 0.073638, 0.082899, 0.10456, 0.123336, 0.194046, 0.275982, 0.537478, 0.800314, 2.36211", \
                            "0.072949, 0.08083, 0.087506, 0.103297, 0.11572, 0.14364, 0.165436, 0.222944, 0.293431, 0.53777, 0.800355, 2.36203", \
                            "0.091274, 0.101186, 0.109597, 0.129324, 0.144569, 0.178444, 0.204304, 0.262655, 0.323192, 0.547, 0.80044, 2.36216", \
                            "0.12742, 0.14107, 0.15281, 0.18069, 0.2022, 0.24895, 0.2833, 0.35859, 0.41677, 0.6001, 0.8246, 2.36198", \
                            "0.15887, 0.17546, 0.18987, 0.22456, 0.25173, 0.31035, 0.35317, 0.4442, 0.51288, 0.67978, 0.8793, 2.36242");
                }
                cell_fall ("del_1_12_14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.0022181, 0.00295043, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0119826, 0.0146375, 0.0164775, 0.0182509, 0.0216844, 0.0266522, 0.0315488, 0.0412581, 0.0699255, 0.0985127, 0.183284, 0.268109, 0.520492, 0.772839", \
                            "0.0169369, 0.019922, 0.0217672, 0.0235645, 0.0270571, 0.0320977, 0.0370468, 0.0468223, 0.0755762, 0.104206, 0.189133, 0.273963, 0.525929, 0.777812", \
                            "0.0243185, 0.0292318, 0.0322195, 0.0348497, 0.0393846, 0.0449766, 0.0499486, 0.0597776, 0.0886316, 0.117312, 0.202339, 0.287261, 0.53939, 0.7913", \
                            "0.0301085, 0.0366975, 0.0407005, 0.0442245, 0.0503055, 0.0578205, 0.0641935, 0.0749035, 0.103759, 0.132461, 0.217527, 0.302471, 0.554751, 0.806859", \
                            "0.0344873, 0.0425333, 0.0474083, 0.0516953, 0.0590813, 0.0682063, 0.0759413, 0.0889123, 0.118977, 0.147665, 0.232734, 0.31769, 0.570031, 0.822218", \
                            "0.0416096, 0.0525936, 0.0592096, 0.0650086, 0.0749756, 0.0872446, 0.0976216, 0.114954, 0.153296, 0.182909, 0.267874, 0.352815, 0.605187, 0.85745", \
                            "0.0462628, 0.0598328, 0.0679808, 0.0751078, 0.0873218, 0.102311, 0.114953, 0.13603, 0.182413, 0.217404, 0.303139, 0.388014, 0.640342, 0.892611", \
                            "0.0518265, 0.0706015, 0.0818295, 0.0916285, 0.10836, 0.128784, 0.145941, 0.174391, 0.236528, 0.283066, 0.384815, 0.469463, 0.721507, 0.973687", \
                            "0.0532662, 0.0765102, 0.0904242, 0.102549, 0.123233, 0.148428, 0.169518, 0.204387, 0.280134, 0.336509, 0.459154, 0.551304, 0.802864, 1.0549", \
                            "0.0519416, 0.0797276, 0.0963866, 0.110915, 0.135691, 0.16584, 0.191054, 0.232628, 0.322446, 0.389026, 0.533056, 0.640676, 0.896906, 1.14875", \
                            "0.0485551, 0.0803751, 0.0994971, 0.116207, 0.144697, 0.179387, 0.208367, 0.256097, 0.358887, 0.434787, 0.598347, 0.720007, 0.991207, 1.24264", \
                            "0.03787, 0.07666, 0.1001, 0.12063, 0.15575, 0.19859, 0.23438, 0.2933, 0.41975, 0.51252, 0.71134, 0.85833, 1.17776, 1.43102");
                }
                fall_transition ("del_1_12_14") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863057, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00148578, 0.0022181, 0.00295043, 0.00441507, 0.0065912, 0.00876734, 0.0131196, 0.0260526, 0.0389856, 0.0774168, 0.115848, 0.230048, 0.344248");
                    values ("0.0048065, 0.0076978, 0.0098585, 0.0120171, 0.01634, 0.0227593, 0.0291812, 0.0420195, 0.080178, 0.118331, 0.231727, 0.345114, 0.682056, 1.01897", \
                            "0.0062882, 0.0084194, 0.0102519, 0.012201, 0.0163465, 0.0227617, 0.029184, 0.0420256, 0.0801737, 0.118335, 0.231711, 0.34511, 0.682058, 1.01898", \
                            "0.010842, 0.013855, 0.0157292, 0.0174286, 0.0203715, 0.0252816, 0.0307189, 0.042452, 0.080183, 0.118349, 0.231722, 0.345117, 0.68206, 1.01895", \
                            "0.015418, 0.019286, 0.021653, 0.02378, 0.027523, 0.03234, 0.036645, 0.04651, 0.080758, 0.118362, 0.231732, 0.345108, 0.682049, 1.01898", \
                            "0.019614, 0.024245, 0.027048, 0.02953, 0.03389, 0.039464, 0.044323, 0.053026, 0.083852, 0.119081, 0.231742, 0.34514, 0.682016, 1.019", \
                            "0.028515, 0.034656, 0.038303, 0.041515, 0.047094, 0.054091, 0.060189, 0.070707, 0.096983, 0.127362, 0.232099, 0.345169, 0.682032, 1.01899", \
                            "0.036699, 0.044177, 0.048573, 0.052413, 0.059015, 0.067252, 0.07437, 0.086587, 0.114899, 0.141182, 0.23697, 0.345407, 0.682087, 1.01902", \
                            "0.053949, 0.064174, 0.070091, 0.075191, 0.083861, 0.094512, 0.103597, 0.119088, 0.154561, 0.182675, 0.26246, 0.358248, 0.682092, 1.0191", \
                            "0.069708, 0.082399, 0.089679, 0.095922, 0.106447, 0.119212, 0.129997, 0.14825, 0.189687, 0.222424, 0.299527, 0.38435, 0.68594, 1.01912", \
                            "0.086665, 0.101932, 0.110671, 0.11814, 0.130612, 0.145674, 0.158276, 0.179343, 0.226884, 0.263964, 0.34934, 0.42449, 0.70269, 1.02061", \
                            "0.102658, 0.120292, 0.130405, 0.139012, 0.153397, 0.170593, 0.1849, 0.20867, 0.26165, 0.30283, 0.39712, 0.47233, 0.72885, 1.03177", \
                            "0.13259, 0.15446, 0.16706, 0.17785, 0.19575, 0.217, 0.23455, 0.2633, 0.32628, 0.37467, 0.48459, 0.57145, 0.80044, 1.07562");
                }
            }
        }
    }
}
