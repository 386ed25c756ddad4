/* sky130_fd_sc_hd__nand3_1 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__nand3_1__tt_1v50_085C") {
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
    lu_table_template ("del_1_11_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_9_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_9_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
        cell_footprint : "sky130_fd_sc_hd__nand3";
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
            capacitance : 0.00202071;
            rise_capacitance : 0.00202073;
            fall_capacitance : 0.00202069;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00197402;
            rise_capacitance : 0.00198985;
            fall_capacitance : 0.00195819;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            clock : "false";
            capacitance : 0.001968;
            rise_capacitance : 0.00198545;
            fall_capacitance : 0.00195054;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.0911906;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0283874, 0.0326302, 0.0367017, 0.0465429, 0.0560924, 0.0796879, 0.103038, 0.161505, 0.219867, 0.366722, 0.513877, 1.25527", \
                            "0.033879, 0.0381085, 0.0422238, 0.052245, 0.0619594, 0.0858283, 0.109336, 0.168056, 0.226523, 0.373445, 0.520145, 1.26068", \
                            "0.0479493, 0.0519894, 0.0559975, 0.0659486, 0.0757186, 0.0998252, 0.12353, 0.182566, 0.241223, 0.388502, 0.535506, 1.27479", \
                            "0.0630903, 0.0681627, 0.0726645, 0.0824566, 0.0921331, 0.116223, 0.140003, 0.199236, 0.258021, 0.405535, 0.5527, 1.29279", \
                            "0.0756345, 0.0818359, 0.0873311, 0.0991106, 0.108918, 0.132883, 0.156651, 0.215967, 0.274843, 0.422505, 0.569777, 1.3105", \
                            "0.0996207, 0.108108, 0.115605, 0.131619, 0.144954, 0.171922, 0.195541, 0.254809, 0.313754, 0.461625, 0.609057, 1.35041", \
                            "0.119546, 0.130027, 0.139283, 0.159014, 0.175399, 0.208474, 0.234868, 0.293964, 0.352883, 0.500821, 0.648337, 1.39004", \
                            "0.157097, 0.171528, 0.184271, 0.211415, 0.233913, 0.279122, 0.314958, 0.384896, 0.443694, 0.591507, 0.739061, 1.48119", \
                            "0.188003, 0.20575, 0.221465, 0.254981, 0.282779, 0.338576, 0.38268, 0.468349, 0.534871, 0.68257, 0.830047, 1.57228", \
                            "0.246374, 0.270317, 0.291623, 0.337374, 0.375486, 0.452169, 0.512761, 0.62995, 0.720321, 0.893418, 1.04054, 1.78247", \
                            "0.295103, 0.323951, 0.349763, 0.405494, 0.452182, 0.546589, 0.62134, 0.765936, 0.877146, 1.08911, 1.2518, 1.99292");
                }
                rise_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0220889, 0.0272878, 0.0324871, 0.0455908, 0.0586971, 0.0917237, 0.124751, 0.207991, 0.291211, 0.501013, 0.710776, 1.76828", \
                            "0.0220871, 0.0272858, 0.0324873, 0.0455936, 0.058698, 0.0917255, 0.124745, 0.207978, 0.291212, 0.501007, 0.710788, 1.76821", \
                            "0.0238039, 0.028185, 0.0328532, 0.045595, 0.0586953, 0.0917268, 0.124752, 0.20799, 0.291227, 0.50102, 0.710794, 1.76825", \
                            "0.0306949, 0.0339197, 0.0375945, 0.0481108, 0.0597413, 0.0917248, 0.124748, 0.207985, 0.291216, 0.500998, 0.710784, 1.76823", \
                            "0.03843, 0.0420918, 0.0449196, 0.0536616, 0.0638445, 0.0929595, 0.12475, 0.207986, 0.291215, 0.501015, 0.710771, 1.76825", \
                            "0.0534928, 0.058156, 0.0623455, 0.0716185, 0.0793878, 0.102938, 0.130456, 0.208237, 0.291211, 0.500999, 0.710807, 1.76826", \
                            "0.0671128, 0.0727139, 0.0777056, 0.0885851, 0.0979469, 0.118412, 0.142221, 0.213022, 0.291749, 0.501024, 0.710764, 1.76825", \
                            "0.0948764, 0.102476, 0.109179, 0.123522, 0.135631, 0.160703, 0.181399, 0.238431, 0.306746, 0.501785, 0.710804, 1.76828", \
                            "0.119129, 0.128629, 0.136965, 0.15459, 0.169234, 0.199129, 0.223602, 0.275503, 0.334723, 0.512888, 0.711839, 1.76834", \
                            "0.167071, 0.180476, 0.192211, 0.216876, 0.237135, 0.277405, 0.309439, 0.373485, 0.425446, 0.570419, 0.744293, 1.76836", \
                            "0.208301, 0.225054, 0.239788, 0.270834, 0.296245, 0.346313, 0.385606, 0.462227, 0.523544, 0.654192, 0.806243, 1.76929");
                }
                cell_fall ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0337343, 0.0386632, 0.0434617, 0.0552377, 0.0667859, 0.0955198, 0.12406, 0.195705, 0.267336, 0.447695, 0.628153, 1.53849", \
                            "0.0369922, 0.0420522, 0.0469792, 0.0590204, 0.0707556, 0.099768, 0.128464, 0.20035, 0.27202, 0.45235, 0.632265, 1.5427", \
                            "0.046949, 0.0518315, 0.0567302, 0.0688833, 0.0807776, 0.11012, 0.139031, 0.211232, 0.283095, 0.463755, 0.644154, 1.55262", \
                            "0.0579992, 0.0638393, 0.0691719, 0.0811768, 0.0930232, 0.122457, 0.151485, 0.223897, 0.295885, 0.476757, 0.657342, 1.56608", \
                            "0.0666417, 0.073523, 0.0797861, 0.0936946, 0.105772, 0.135079, 0.164132, 0.236652, 0.308725, 0.489729, 0.670399, 1.57977", \
                            "0.0818122, 0.0907487, 0.0988471, 0.116722, 0.13217, 0.164946, 0.193844, 0.266349, 0.338499, 0.519675, 0.700469, 1.61039", \
                            "0.0931071, 0.103804, 0.11348, 0.13476, 0.153069, 0.191639, 0.223896, 0.296405, 0.368507, 0.549718, 0.730575, 1.64078", \
                            "0.111224, 0.125361, 0.138119, 0.166061, 0.18998, 0.239969, 0.281306, 0.366109, 0.438455, 0.619382, 0.800198, 1.71065", \
                            "0.123053, 0.140088, 0.155448, 0.189057, 0.217755, 0.277491, 0.326634, 0.426624, 0.508244, 0.689569, 0.870181, 1.7805", \
                            "0.137961, 0.160517, 0.180849, 0.225321, 0.263229, 0.341885, 0.40625, 0.536058, 0.640735, 0.852031, 1.03273, 1.9419", \
                            "0.143482, 0.170524, 0.194927, 0.248357, 0.293949, 0.388513, 0.465762, 0.620969, 0.745403, 0.994379, 1.19564, 2.1039");
                }
                fall_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0288194, 0.0348393, 0.0408409, 0.0559281, 0.07098, 0.108859, 0.146704, 0.242039, 0.337367, 0.577589, 0.817802, 2.02864", \
                            "0.0286943, 0.0347714, 0.040803, 0.0559166, 0.0709747, 0.10886, 0.146706, 0.242044, 0.337355, 0.577587, 0.817753, 2.02866", \
                            "0.0295931, 0.0350731, 0.0407428, 0.0556332, 0.0708896, 0.108856, 0.146703, 0.242049, 0.337369, 0.57758, 0.817748, 2.02857", \
                            "0.0354784, 0.0400195, 0.0448359, 0.0578261, 0.0716688, 0.108694, 0.146696, 0.242051, 0.33737, 0.577594, 0.817759, 2.02865", \
                            "0.0406596, 0.046466, 0.0514626, 0.0630049, 0.0755205, 0.109924, 0.146615, 0.24205, 0.337367, 0.577576, 0.8178, 2.02859", \
                            "0.0522618, 0.0586324, 0.064557, 0.0782789, 0.0903538, 0.119794, 0.152427, 0.24236, 0.33737, 0.577561, 0.817765, 2.02855", \
                            "0.0635161, 0.0706319, 0.0771707, 0.0919953, 0.105404, 0.135034, 0.164338, 0.247505, 0.338134, 0.577584, 0.817769, 2.02852", \
                            "0.0871276, 0.0960212, 0.104031, 0.121746, 0.137334, 0.171531, 0.201917, 0.273855, 0.35424, 0.578855, 0.817752, 2.02867", \
                            "0.108193, 0.118786, 0.128233, 0.148838, 0.166592, 0.204811, 0.238, 0.311107, 0.383471, 0.591413, 0.819643, 2.02858", \
                            "0.150972, 0.164944, 0.177354, 0.204069, 0.226671, 0.273906, 0.313607, 0.398202, 0.472257, 0.652387, 0.855771, 2.02868", \
                            "0.188732, 0.20563, 0.22062, 0.25274, 0.279737, 0.335415, 0.381381, 0.476927, 0.558603, 0.738085, 0.921361, 2.03073");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.039119, 0.0469231, 0.0565071, 0.0659522, 0.0894759, 0.112819, 0.171329, 0.229658, 0.376416, 0.52399, 1.26539", \
                            "0.0446799, 0.0526386, 0.062365, 0.0719132, 0.0956055, 0.119054, 0.17775, 0.236209, 0.383127, 0.529861, 1.2704", \
                            "0.0584417, 0.0664438, 0.0762621, 0.0859058, 0.109798, 0.133389, 0.192315, 0.25093, 0.398195, 0.545198, 1.28427", \
                            "0.0751418, 0.083024, 0.0927993, 0.10244, 0.126387, 0.150048, 0.209117, 0.267836, 0.415284, 0.562427, 1.30244", \
                            "0.0907877, 0.099834, 0.109658, 0.119253, 0.143167, 0.166841, 0.22598, 0.284761, 0.432324, 0.579555, 1.32022", \
                            "0.120913, 0.133143, 0.146275, 0.157719, 0.182324, 0.205929, 0.265063, 0.323899, 0.471608, 0.618955, 1.36019", \
                            "0.146245, 0.161252, 0.177361, 0.191362, 0.220872, 0.245358, 0.304383, 0.363197, 0.510953, 0.658356, 1.39989", \
                            "0.194545, 0.215136, 0.237183, 0.25631, 0.296471, 0.329444, 0.395589, 0.454253, 0.601893, 0.749323, 1.49117", \
                            "0.23465, 0.259993, 0.287188, 0.310801, 0.360279, 0.400771, 0.481648, 0.545723, 0.693145, 0.84048, 1.58239", \
                            "0.310346, 0.344939, 0.382196, 0.414547, 0.482485, 0.538068, 0.648513, 0.735407, 0.904251, 1.05128, 1.79279", \
                            "0.373079, 0.415231, 0.460827, 0.500658, 0.584343, 0.652871, 0.789117, 0.895963, 1.10256, 1.26267, 2.00345");
                }
                rise_transition ("del_1_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0296589, 0.0401395, 0.0533193, 0.0664837, 0.0996293, 0.132746, 0.216141, 0.299481, 0.50948, 0.719356, 1.77722", \
                            "0.0296622, 0.0401394, 0.0533196, 0.0664831, 0.0996301, 0.132741, 0.216146, 0.299481, 0.509468, 0.719392, 1.77725", \
                            "0.0296786, 0.0401359, 0.0533158, 0.0664831, 0.0996302, 0.13274, 0.216149, 0.299497, 0.509472, 0.719396, 1.77725", \
                            "0.0332776, 0.0421836, 0.0541474, 0.0666645, 0.0996249, 0.132737, 0.216139, 0.299493, 0.509486, 0.71939, 1.77717", \
                            "0.0395396, 0.0472224, 0.0578676, 0.0692597, 0.10006, 0.132744, 0.216149, 0.2995, 0.509467, 0.719384, 1.77725", \
                            "0.0545884, 0.0633662, 0.0724565, 0.0816341, 0.107773, 0.136698, 0.216169, 0.299507, 0.509493, 0.719384, 1.77726", \
                            "0.0679673, 0.078439, 0.0893534, 0.0988154, 0.121189, 0.146825, 0.219928, 0.299744, 0.509476, 0.719403, 1.77724", \
                            "0.0957016, 0.109594, 0.123872, 0.136058, 0.16136, 0.182636, 0.243009, 0.312989, 0.509995, 0.719368, 1.77726", \
                            "0.120244, 0.137378, 0.154735, 0.169429, 0.199504, 0.224202, 0.277941, 0.339321, 0.519975, 0.720157, 1.77722", \
                            "0.169401, 0.193256, 0.217241, 0.237202, 0.27746, 0.309696, 0.374177, 0.426726, 0.575301, 0.751, 1.77726", \
                            "0.211632, 0.241585, 0.271668, 0.29661, 0.346292, 0.38559, 0.462745, 0.524161, 0.657004, 0.811356, 1.77802");
                }
                cell_fall ("del_1_9_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0508576, 0.128184");
                    values ("0.044029, 0.0535343, 0.0766324, 0.105281, 0.133787, 0.205428, 0.277082, 0.637934, 1.54827", \
                            "0.0481808, 0.0579234, 0.0813758, 0.11023, 0.138855, 0.210672, 0.28232, 0.642773, 1.55307", \
                            "0.0581637, 0.0679789, 0.0917271, 0.120854, 0.149648, 0.221726, 0.293552, 0.654767, 1.56266", \
                            "0.0781807, 0.0898147, 0.115162, 0.144518, 0.173507, 0.245909, 0.317917, 0.679554, 1.58956", \
                            "0.110283, 0.127088, 0.1611, 0.196514, 0.228229, 0.301568, 0.373905, 0.736263, 1.64675", \
                            "0.134288, 0.156896, 0.201365, 0.245251, 0.282722, 0.364649, 0.438285, 0.801482, 1.71257", \
                            "0.150992, 0.178803, 0.232932, 0.285382, 0.329075, 0.421085, 0.501052, 0.866562, 1.77822", \
                            "0.174348, 0.212733, 0.286525, 0.356851, 0.414344, 0.53083, 0.626667, 1.01596, 1.92928", \
                            "0.185782, 0.233337, 0.324283, 0.41038, 0.480268, 0.620098, 0.732548, 1.16253, 2.07992");
                }
                fall_transition ("del_1_9_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0508576, 0.128184");
                    values ("0.0288786, 0.0408644, 0.0709791, 0.108856, 0.146704, 0.242041, 0.337357, 0.81778, 2.02851", \
                            "0.0288891, 0.0408641, 0.0709796, 0.10886, 0.146701, 0.242049, 0.337364, 0.817796, 2.02862", \
                            "0.029245, 0.0409735, 0.0709907, 0.108856, 0.146701, 0.242045, 0.337354, 0.817796, 2.02865", \
                            "0.0366934, 0.0468917, 0.0738458, 0.109738, 0.146766, 0.242051, 0.337348, 0.817786, 2.02865", \
                            "0.0546968, 0.0666168, 0.0936977, 0.125249, 0.157837, 0.245952, 0.338208, 0.817808, 2.02857", \
                            "0.0752186, 0.0889758, 0.118604, 0.151734, 0.183234, 0.262544, 0.348592, 0.8178, 2.02867", \
                            "0.0946013, 0.110191, 0.142817, 0.177952, 0.210332, 0.287889, 0.367438, 0.819632, 2.0286", \
                            "0.136292, 0.155568, 0.194913, 0.235441, 0.271281, 0.352788, 0.429857, 0.843148, 2.02866", \
                            "0.175027, 0.197436, 0.242871, 0.288741, 0.32843, 0.415837, 0.495518, 0.886598, 2.03112");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0451079, 0.0532799, 0.0632181, 0.0729327, 0.0969246, 0.120566, 0.179479, 0.238113, 0.384989, 0.533171, 1.27492", \
                            "0.0509259, 0.0591708, 0.0691676, 0.0789242, 0.102993, 0.126694, 0.185786, 0.244488, 0.391664, 0.538662, 1.27953", \
                            "0.0650104, 0.0733278, 0.0834021, 0.0932214, 0.117403, 0.141181, 0.200411, 0.259219, 0.406772, 0.553923, 1.29314", \
                            "0.0818181, 0.0900698, 0.100144, 0.109984, 0.13422, 0.158045, 0.217359, 0.276227, 0.423916, 0.571196, 1.31158", \
                            "0.0990822, 0.107184, 0.117116, 0.126924, 0.151161, 0.175002, 0.23436, 0.293265, 0.441028, 0.588379, 1.32934", \
                            "0.133304, 0.144125, 0.155979, 0.16649, 0.190527, 0.214331, 0.273696, 0.332629, 0.480478, 0.627911, 1.36938", \
                            "0.162281, 0.175431, 0.18987, 0.202637, 0.230099, 0.253907, 0.313187, 0.372107, 0.519968, 0.66743, 1.40915", \
                            "0.217918, 0.235752, 0.255335, 0.272659, 0.309804, 0.340907, 0.404635, 0.463423, 0.611177, 0.758633, 1.50056", \
                            "0.264422, 0.286282, 0.310306, 0.331606, 0.377215, 0.415319, 0.492734, 0.555062, 0.702603, 0.849969, 1.59189", \
                            "0.352701, 0.382394, 0.415174, 0.444288, 0.50672, 0.558808, 0.664327, 0.748487, 0.913972, 1.06103, 1.80252", \
                            "0.425896, 0.46214, 0.502303, 0.538046, 0.614878, 0.679058, 0.808996, 0.912424, 1.11455, 1.2726, 2.01338");
                }
                rise_transition ("del_1_11_11") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.0140919, 0.020178, 0.0355178, 0.0508576, 0.128184");
                    values ("0.0371088, 0.0476418, 0.0608246, 0.0739831, 0.107097, 0.140198, 0.223618, 0.307019, 0.517109, 0.727129, 1.78534", \
                            "0.0371053, 0.0476389, 0.0608223, 0.0739827, 0.107101, 0.140196, 0.223628, 0.30702, 0.517135, 0.727157, 1.7853", \
                            "0.0368493, 0.0475513, 0.0607999, 0.0739715, 0.1071, 0.140206, 0.223628, 0.307011, 0.517134, 0.727158, 1.78526", \
                            "0.0382841, 0.048105, 0.0607963, 0.0738417, 0.107085, 0.140206, 0.223627, 0.307023, 0.517114, 0.727156, 1.78533", \
                            "0.0426592, 0.0515083, 0.063165, 0.0752562, 0.107098, 0.140197, 0.223621, 0.307025, 0.517135, 0.727156, 1.78533", \
                            "0.0570683, 0.0654546, 0.0749063, 0.08508, 0.112906, 0.142833, 0.223631, 0.307019, 0.517123, 0.727147, 1.78535", \
                            "0.0702636, 0.0803493, 0.0910482, 0.100232, 0.124518, 0.151458, 0.226391, 0.307107, 0.517096, 0.727138, 1.78534", \
                            "0.0978247, 0.111112, 0.125066, 0.137075, 0.162382, 0.184261, 0.247277, 0.318723, 0.517434, 0.727118, 1.78529", \
                            "0.122462, 0.138762, 0.155666, 0.1701, 0.200105, 0.224904, 0.280232, 0.343463, 0.526528, 0.72772, 1.78523", \
                            "0.172465, 0.194839, 0.217974, 0.237525, 0.277434, 0.30976, 0.374533, 0.427662, 0.579567, 0.756888, 1.78533", \
                            "0.215782, 0.243831, 0.272667, 0.296885, 0.346038, 0.38529, 0.462702, 0.524435, 0.659306, 0.815648, 1.78583");
                }
                cell_fall ("del_1_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.0140919, 0.020178, 0.0508576, 0.128184");
                    values ("0.0481707, 0.0576823, 0.0807908, 0.137961, 0.209577, 0.28125, 0.642116, 1.55259", \
                            "0.0526592, 0.0624042, 0.0858643, 0.143379, 0.215213, 0.286823, 0.647436, 1.55725", \
                            "0.0624299, 0.0722448, 0.0960053, 0.15395, 0.226051, 0.297905, 0.659668, 1.56595", \
                            "0.0817275, 0.0924657, 0.116967, 0.175253, 0.247644, 0.31966, 0.681479, 1.59182", \
                            "0.1136, 0.1272, 0.156952, 0.221148, 0.294312, 0.366556, 0.728795, 1.63939", \
                            "0.139634, 0.157216, 0.193483, 0.266677, 0.346316, 0.419975, 0.782749, 1.69378", \
                            "0.158644, 0.18028, 0.223696, 0.30631, 0.392716, 0.471267, 0.836558, 1.74792", \
                            "0.186709, 0.217145, 0.276777, 0.38292, 0.485129, 0.57439, 0.960202, 1.87258", \
                            "0.201441, 0.240031, 0.314781, 0.444561, 0.563728, 0.66374, 1.07947, 1.997");
                }
                fall_transition ("del_1_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.0140919, 0.020178, 0.0508576, 0.128184");
                    values ("0.0288803, 0.0408618, 0.0709839, 0.146704, 0.242032, 0.337367, 0.817803, 2.02851", \
                            "0.0288891, 0.0408665, 0.0709794, 0.146704, 0.242048, 0.337369, 0.817749, 2.02858", \
                            "0.0289939, 0.0408988, 0.0709843, 0.146706, 0.242048, 0.337362, 0.817745, 2.02866", \
                            "0.0334029, 0.0442351, 0.0725567, 0.146738, 0.242045, 0.337364, 0.817797, 2.02866", \
                            "0.0455403, 0.0573449, 0.0858148, 0.154651, 0.245187, 0.338222, 0.817748, 2.02854", \
                            "0.0612853, 0.0737616, 0.103056, 0.172382, 0.257734, 0.346716, 0.817768, 2.02855", \
                            "0.0774008, 0.0908891, 0.121297, 0.191322, 0.276229, 0.361086, 0.82031, 2.02855", \
                            "0.114116, 0.130099, 0.164185, 0.236685, 0.322121, 0.406172, 0.841106, 2.02869", \
                            "0.149994, 0.168251, 0.206369, 0.283028, 0.369353, 0.453375, 0.875141, 2.03321");
                }
            }
        }
    }
}
