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
    lu_table_template ("del_1_15_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("del_1_16_18") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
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
            fall_capacitance : 0.00606179;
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
                cell_rise ("del_1_15_13") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.00654649, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0594487, 0.0631137, 0.0703528, 0.0766847, 0.0902137, 0.102807, 0.115189, 0.127126, 0.18253, 0.237289, 0.346467, 1.3599, 6.06143", \
                            "0.0671137, 0.0708058, 0.0780587, 0.0844227, 0.0978718, 0.110507, 0.122836, 0.134873, 0.190345, 0.245138, 0.35424, 1.36659, 6.06787", \
                            "0.0892152, 0.0928912, 0.100062, 0.106392, 0.119635, 0.132226, 0.144469, 0.15665, 0.212122, 0.26713, 0.376514, 1.38841, 6.08838", \
                            "0.117768, 0.121603, 0.128967, 0.135389, 0.148635, 0.161221, 0.173394, 0.185611, 0.241056, 0.296148, 0.405828, 1.41743, 6.11171", \
                            "0.140356, 0.144488, 0.15229, 0.159038, 0.172576, 0.185284, 0.197546, 0.209846, 0.265113, 0.320228, 0.430073, 1.444, 6.15172", \
                            "0.166353, 0.17092, 0.179372, 0.186331, 0.200439, 0.213329, 0.225617, 0.237796, 0.293436, 0.348486, 0.458077, 1.47253, 6.16304", \
                            "0.187999, 0.193015, 0.202144, 0.209624, 0.224053, 0.23719, 0.249501, 0.262045, 0.31735, 0.372581, 0.48237, 1.49644, 6.22316", \
                            "0.206647, 0.212085, 0.221877, 0.229688, 0.244765, 0.258132, 0.270546, 0.282798, 0.338383, 0.393604, 0.50323, 1.51721, 6.20477", \
                            "0.223064, 0.228942, 0.239476, 0.247661, 0.263253, 0.27691, 0.289422, 0.302086, 0.357325, 0.412434, 0.522482, 1.53667, 6.25308", \
                            "0.290369, 0.298269, 0.312089, 0.322629, 0.341869, 0.357339, 0.370909, 0.384229, 0.439779, 0.494699, 0.604469, 1.61892, 6.3196", \
                            "0.314117, 0.322747, 0.338067, 0.349907, 0.370757, 0.387157, 0.401517, 0.414777, 0.471287, 0.526207, 0.635347, 1.64973, 6.35885", \
                            "0.333555, 0.343065, 0.359725, 0.372355, 0.395045, 0.412465, 0.427635, 0.441615, 0.498615, 0.553455, 0.663005, 1.6768, 6.37745", \
                            "0.372622, 0.383822, 0.403902, 0.419092, 0.445882, 0.466462, 0.484042, 0.499292, 0.559462, 0.614732, 0.723292, 1.73709, 6.43742", \
                            "0.396289, 0.408939, 0.431469, 0.448629, 0.479409, 0.502749, 0.522599, 0.539299, 0.603909, 0.660089, 0.769249, 1.78142, 6.48391", \
                            "0.415893, 0.430423, 0.457133, 0.477993, 0.515153, 0.543353, 0.567073, 0.587193, 0.661313, 0.720783, 0.830983, 1.84195, 6.54533");
                }
                rise_transition ("del_1_15_13") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00232079, 0.00654649, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.232079, 1.07722, 5");
                    values ("0.0142012, 0.0173286, 0.0241948, 0.0310097, 0.0469377, 0.063251, 0.079692, 0.096288, 0.173836, 0.251634, 0.407287, 1.85202, 8.55792", \
                            "0.014238, 0.017357, 0.024201, 0.031062, 0.046962, 0.063258, 0.0797, 0.096361, 0.173838, 0.251617, 0.407313, 1.85207, 8.55779", \
                            "0.014294, 0.017529, 0.024356, 0.031276, 0.047026, 0.063318, 0.079732, 0.09632, 0.173823, 0.251667, 0.407335, 1.85202, 8.55793", \
                            "0.015944, 0.019143, 0.025767, 0.032302, 0.047606, 0.063777, 0.079923, 0.096699, 0.173854, 0.251676, 0.407376, 1.85204, 8.55806", \
                            "0.018067, 0.021494, 0.027896, 0.034562, 0.049269, 0.064965, 0.080822, 0.097413, 0.174016, 0.251733, 0.407304, 1.85197, 8.55813", \
                            "0.021269, 0.024711, 0.03049, 0.036508, 0.051221, 0.066802, 0.082171, 0.098386, 0.174675, 0.25214, 0.407346, 1.85199, 8.55763", \
                            "0.024487, 0.027671, 0.033514, 0.040494, 0.053353, 0.068293, 0.08356, 0.099968, 0.175338, 0.252446, 0.407776, 1.85209, 8.55818", \
                            "0.02723, 0.030774, 0.036708, 0.041898, 0.055748, 0.07034, 0.08496, 0.100582, 0.175999, 0.253069, 0.408007, 1.85215, 8.55796", \
                            "0.029387, 0.033299, 0.03913, 0.045548, 0.057943, 0.072148, 0.086416, 0.103025, 0.176589, 0.253523, 0.408606, 1.85212, 8.55827", \
                            "0.04276, 0.0469, 0.05475, 0.06088, 0.0714, 0.08477, 0.09631, 0.11336, 0.18067, 0.25574, 0.4099, 1.85266, 8.55784", \
                            "0.04844, 0.05354, 0.06135, 0.06608, 0.07847, 0.09115, 0.10182, 0.11544, 0.18347, 0.25751, 0.41035, 1.85302, 8.55821", \
                            "0.05338, 0.05807, 0.06618, 0.07518, 0.08562, 0.09767, 0.10798, 0.12476, 0.18649, 0.25956, 0.41184, 1.85323, 8.55786", \
                            "0.0669, 0.07311, 0.08237, 0.08966, 0.10325, 0.11561, 0.12516, 0.13684, 0.19672, 0.26593, 0.4141, 1.85438, 8.55794", \
                            "0.07896, 0.08511, 0.09664, 0.10577, 0.11927, 0.13238, 0.14209, 0.15779, 0.20844, 0.27459, 0.4191, 1.85481, 8.55821", \
                            "0.09932, 0.10674, 0.11999, 0.13047, 0.14869, 0.16379, 0.17334, 0.18941, 0.23597, 0.29452, 0.43088, 1.85677, 8.55889");
                }
                cell_fall ("del_1_16_18") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.00443364, 0.00654649, 0.00865935, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.186559, 0.232079, 0.443364, 0.654649, 1.07722, 5");
                    values ("0.0942797, 0.0976487, 0.101132, 0.104089, 0.106903, 0.109073, 0.119241, 0.12732, 0.135006, 0.141305, 0.17039, 0.196757, 0.222597, 0.247655, 0.364548, 0.48177, 0.715102, 2.88579", \
                            "0.102293, 0.105746, 0.109202, 0.112174, 0.114947, 0.117308, 0.127336, 0.135568, 0.143099, 0.149666, 0.178654, 0.204976, 0.230863, 0.255489, 0.37307, 0.489327, 0.721542, 2.89205", \
                            "0.126506, 0.129959, 0.133396, 0.136377, 0.13912, 0.141573, 0.151479, 0.159731, 0.167203, 0.173985, 0.202831, 0.229278, 0.255058, 0.280206, 0.397476, 0.514111, 0.747214, 2.9145", \
                            "0.197092, 0.200498, 0.203953, 0.206974, 0.209637, 0.211983, 0.222003, 0.230251, 0.237723, 0.244626, 0.273525, 0.300079, 0.325848, 0.351201, 0.468421, 0.585207, 0.818201, 2.98174", \
                            "0.241916, 0.24579, 0.249584, 0.252819, 0.255846, 0.258482, 0.268962, 0.277552, 0.285178, 0.292242, 0.321368, 0.348035, 0.373785, 0.399264, 0.516407, 0.633261, 0.866794, 3.03326", \
                            "0.281094, 0.285373, 0.289517, 0.293019, 0.296318, 0.299112, 0.310346, 0.319409, 0.327575, 0.335132, 0.364955, 0.391969, 0.417683, 0.443528, 0.560318, 0.677227, 0.911027, 3.07751", \
                            "0.316271, 0.320958, 0.325476, 0.32942, 0.332844, 0.335919, 0.347859, 0.357275, 0.365824, 0.373493, 0.40429, 0.431815, 0.457807, 0.48342, 0.6005, 0.71741, 0.95082, 3.11836", \
                            "0.348621, 0.353544, 0.358437, 0.362461, 0.366313, 0.369484, 0.382185, 0.392187, 0.401076, 0.408682, 0.440541, 0.468452, 0.494632, 0.520962, 0.637722, 0.754562, 0.988352, 3.15531", \
                            "0.428621, 0.434491, 0.440101, 0.444781, 0.449291, 0.453071, 0.467721, 0.479141, 0.488821, 0.497421, 0.531101, 0.560021, 0.586691, 0.612811, 0.730831, 0.847841, 1.08087, 3.25023", \
                            "0.497629, 0.504129, 0.510609, 0.515899, 0.520859, 0.524379, 0.541399, 0.554069, 0.564729, 0.573039, 0.609779, 0.639699, 0.667039, 0.694419, 0.811729, 0.928959, 1.16298, 3.33052", \
                            "0.559277, 0.566587, 0.573367, 0.579137, 0.584687, 0.589307, 0.606867, 0.620497, 0.632427, 0.642617, 0.680317, 0.711327, 0.739367, 0.766157, 0.884747, 1.002, 1.23551, 3.40345", \
                            "0.615475, 0.623445, 0.630935, 0.637295, 0.642875, 0.647105, 0.666805, 0.681405, 0.694395, 0.703385, 0.744895, 0.777165, 0.805735, 0.833685, 0.952005, 1.0692, 1.30354, 3.47106", \
                            "0.754242, 0.763222, 0.772122, 0.779512, 0.786652, 0.792572, 0.814472, 0.831682, 0.846562, 0.858942, 0.904332, 0.939592, 0.970682, 0.998992, 1.12002, 1.23712, 1.46989, 3.63859", \
                            "0.874429, 0.884599, 0.894459, 0.902359, 0.910489, 0.916899, 0.941959, 0.961699, 0.977529, 0.988539, 1.04177, 1.07986, 1.11364, 1.14408, 1.26675, 1.38405, 1.61825, 3.78384", \
                            "0.982426, 0.993126, 1.00418, 1.01279, 1.02142, 1.02874, 1.05656, 1.07702, 1.09506, 1.11024, 1.16539, 1.20637, 1.24223, 1.27321, 1.39948, 1.51735, 1.74933, 3.91668", \
                            "1.08204, 1.09381, 1.10512, 1.11458, 1.12382, 1.13014, 1.16069, 1.18323, 1.20339, 1.21935, 1.2783, 1.32147, 1.36018, 1.39065, 1.52226, 1.64103, 1.8743, 4.04091");
                }
                fall_transition ("del_1_16_18") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.325195, 0.426784, 0.528373, 0.629961, 0.916163, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 4.19369, 5");
                    index_2 ("0.0005, 0.00232079, 0.00443364, 0.00654649, 0.00865935, 0.0107722, 0.0205791, 0.0303861, 0.0401931, 0.05, 0.0955198, 0.14104, 0.186559, 0.232079, 0.443364, 0.654649, 1.07722, 5");
                    values ("0.016215, 0.018398, 0.020394, 0.02228, 0.023979, 0.025877, 0.033138, 0.040315, 0.04694, 0.054217, 0.08489, 0.116723, 0.148877, 0.181673, 0.335829, 0.491383, 0.803079, 3.69648", \
                            "0.016255, 0.018385, 0.020377, 0.022322, 0.023992, 0.02614, 0.033111, 0.040387, 0.046945, 0.054287, 0.084972, 0.116713, 0.148871, 0.181731, 0.335836, 0.491399, 0.803078, 3.69647", \
                            "0.016278, 0.018575, 0.020511, 0.02248, 0.024096, 0.026375, 0.033306, 0.040411, 0.047065, 0.054323, 0.085031, 0.11682, 0.148898, 0.181798, 0.335826, 0.491434, 0.803115, 3.69651", \
                            "0.016913, 0.019299, 0.021197, 0.023693, 0.02476, 0.027853, 0.033987, 0.041656, 0.047538, 0.056062, 0.085308, 0.117019, 0.148975, 0.182038, 0.335864, 0.491519, 0.80301, 3.6965", \
                            "0.02054, 0.023087, 0.024509, 0.027028, 0.027819, 0.029566, 0.036652, 0.044146, 0.049679, 0.056158, 0.086351, 0.117803, 0.149366, 0.181981, 0.335993, 0.491496, 0.803063, 3.6965", \
                            "0.024199, 0.026334, 0.028321, 0.030795, 0.031957, 0.035447, 0.040568, 0.047392, 0.052955, 0.061195, 0.089146, 0.119793, 0.150608, 0.183983, 0.336179, 0.491664, 0.803382, 3.69645", \
                            "0.02719, 0.029607, 0.031583, 0.034809, 0.03494, 0.037185, 0.04425, 0.050885, 0.05612, 0.062834, 0.091374, 0.121664, 0.152576, 0.184309, 0.336548, 0.491716, 0.80299, 3.69634", \
                            "0.029636, 0.032978, 0.034412, 0.037689, 0.038772, 0.042238, 0.047622, 0.055256, 0.059232, 0.070997, 0.09431, 0.124208, 0.154468, 0.186898, 0.33749, 0.49203, 0.80351, 3.69668", \
                            "0.03764, 0.04132, 0.04233, 0.04626, 0.04705, 0.04884, 0.05723, 0.06529, 0.06784, 0.07458, 0.10242, 0.13158, 0.15953, 0.19078, 0.34014, 0.49383, 0.80364, 3.69685", \
                            "0.04476, 0.04808, 0.05079, 0.05396, 0.05503, 0.06213, 0.06576, 0.07353, 0.07691, 0.09212, 0.10922, 0.13871, 0.16474, 0.19837, 0.3428, 0.49572, 0.80602, 3.69667", \
                            "0.05055, 0.05521, 0.0564, 0.06107, 0.06214, 0.06404, 0.07247, 0.08222, 0.08473, 0.08978, 0.11715, 0.14637, 0.17036, 0.20002, 0.3453, 0.49727, 0.80607, 3.69639", \
                            "0.05579, 0.06196, 0.06442, 0.06841, 0.06835, 0.07784, 0.07963, 0.08976, 0.092, 0.10917, 0.12436, 0.15159, 0.17592, 0.21133, 0.34768, 0.49871, 0.80828, 3.69709", \
                            "0.07128, 0.07586, 0.07798, 0.08347, 0.08426, 0.08824, 0.09743, 0.10917, 0.11136, 0.11892, 0.14477, 0.1712, 0.1916, 0.21949, 0.35603, 0.50448, 0.80986, 3.69797", \
                            "0.08496, 0.09071, 0.09408, 0.09791, 0.0986, 0.10403, 0.11342, 0.12368, 0.12758, 0.15311, 0.16287, 0.18682, 0.20714, 0.24881, 0.36499, 0.5102, 0.81544, 3.69959", \
                            "0.09576, 0.10145, 0.10659, 0.11083, 0.11231, 0.11583, 0.12946, 0.13891, 0.14339, 0.15155, 0.17811, 0.20705, 0.22372, 0.24851, 0.37519, 0.51826, 0.81527, 3.70053", \
                            "0.10604, 0.11377, 0.11772, 0.12252, 0.12342, 0.14138, 0.13774, 0.15358, 0.15591, 0.1738, 0.19386, 0.21885, 0.23884, 0.28344, 0.38589, 0.52637, 0.82396, 3.7019");
                }
            }
        }
    }
}
