/* sky130_fd_sc_hd__a21oi_2 at tt_1v50_085C, characterised by bay-miller with ngspice */
/* units, thresholds, derate, driver waveform and grids from sky130_fd_sc_hd__tt_100C_1v80 */
library ("sky130_fd_sc_hd__a21oi_2__tt_1v50_085C") {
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
    lu_table_template ("del_1_11_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_8_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_1_9_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_1_9_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 8.7584;
        cell_footprint : "sky130_fd_sc_hd__a21oi";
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
        pin ("A1") {
            direction : "input";
            clock : "false";
            capacitance : 0.00399289;
            rise_capacitance : 0.00397601;
            fall_capacitance : 0.00400977;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            clock : "false";
            capacitance : 0.00389924;
            rise_capacitance : 0.00391457;
            fall_capacitance : 0.00388391;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            clock : "false";
            capacitance : 0.00404162;
            rise_capacitance : 0.00404171;
            fall_capacitance : 0.00404154;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.100463;
            max_transition : 1.5;
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_8_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0529678, 0.134592");
                    values ("0.0630444, 0.0723512, 0.0835843, 0.0944371, 0.121203, 0.147421, 0.213288, 0.27862, 0.610635, 1.45307", \
                            "0.0674049, 0.0766127, 0.0879222, 0.0989448, 0.126166, 0.152765, 0.219189, 0.284957, 0.616822, 1.45931", \
                            "0.0807101, 0.0895706, 0.100612, 0.111503, 0.138729, 0.165517, 0.232509, 0.298704, 0.631751, 1.47276", \
                            "0.111206, 0.119955, 0.130715, 0.141334, 0.168081, 0.194643, 0.261602, 0.328043, 0.662322, 1.50638", \
                            "0.163606, 0.17585, 0.189968, 0.203025, 0.233196, 0.260109, 0.32656, 0.392765, 0.727363, 1.57235", \
                            "0.245814, 0.265712, 0.28776, 0.30738, 0.350548, 0.387983, 0.469932, 0.541657, 0.876503, 1.72226", \
                            "0.310961, 0.339014, 0.36981, 0.396885, 0.45512, 0.503974, 0.606655, 0.693285, 1.04878, 1.89517", \
                            "0.361391, 0.396564, 0.435103, 0.468873, 0.541055, 0.60095, 0.723973, 0.824958, 1.21979, 2.06816");
                }
                rise_transition ("del_1_8_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0529678, 0.134592");
                    values ("0.0372993, 0.0481947, 0.0620485, 0.0758979, 0.111023, 0.146111, 0.235162, 0.324161, 0.776226, 1.92469", \
                            "0.037343, 0.0482234, 0.0620639, 0.0758988, 0.11103, 0.146112, 0.235162, 0.324153, 0.776179, 1.92466", \
                            "0.0374112, 0.0482598, 0.0620812, 0.0759098, 0.111028, 0.146107, 0.235169, 0.324141, 0.776205, 1.92463", \
                            "0.0398308, 0.0497731, 0.0628117, 0.0762813, 0.111098, 0.146133, 0.235171, 0.324162, 0.776177, 1.92456", \
                            "0.0574247, 0.0676995, 0.0802071, 0.0915426, 0.12148, 0.153018, 0.236887, 0.324234, 0.776204, 1.92469", \
                            "0.0972057, 0.109347, 0.123877, 0.13761, 0.17018, 0.200637, 0.273003, 0.349251, 0.776938, 1.9246", \
                            "0.142928, 0.157132, 0.173845, 0.189447, 0.225513, 0.25849, 0.335462, 0.407537, 0.798958, 1.92462", \
                            "0.187004, 0.203072, 0.221853, 0.239258, 0.278946, 0.314664, 0.396125, 0.471184, 0.840342, 1.926");
                }
                cell_fall ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.0937799, 0.134592");
                    values ("0.0305027, 0.0342889, 0.0388744, 0.0433023, 0.0541573, 0.0646973, 0.0908744, 0.116654, 0.181523, 0.246129, 0.409593, 0.573633", \
                            "0.035073, 0.0388989, 0.0435235, 0.0479809, 0.0588866, 0.0694604, 0.0956887, 0.12151, 0.186493, 0.251098, 0.414675, 0.578022", \
                            "0.0467385, 0.0504404, 0.0550277, 0.0594926, 0.070459, 0.0810913, 0.107416, 0.133296, 0.198368, 0.263059, 0.426889, 0.590372", \
                            "0.0594899, 0.0638818, 0.0688939, 0.0734498, 0.084209, 0.0948135, 0.121177, 0.147097, 0.212229, 0.27696, 0.440878, 0.604467", \
                            "0.0696645, 0.0748417, 0.0807572, 0.0861387, 0.0981862, 0.108789, 0.135068, 0.160996, 0.226158, 0.290911, 0.454869, 0.618508", \
                            "0.0880233, 0.0947104, 0.102371, 0.109338, 0.124932, 0.138481, 0.167514, 0.19331, 0.258427, 0.323181, 0.487169, 0.650852", \
                            "0.102282, 0.110234, 0.11936, 0.127667, 0.146277, 0.162408, 0.196863, 0.225705, 0.290881, 0.355582, 0.519532, 0.683215", \
                            "0.126642, 0.137064, 0.149045, 0.159978, 0.184417, 0.205603, 0.250669, 0.288133, 0.36549, 0.430714, 0.594388, 0.757972", \
                            "0.14405, 0.156582, 0.171013, 0.184162, 0.213619, 0.239111, 0.293209, 0.338046, 0.430133, 0.50494, 0.669574, 0.832953", \
                            "0.169856, 0.186529, 0.205726, 0.223253, 0.26248, 0.29637, 0.368186, 0.42747, 0.548355, 0.645702, 0.842236, 1.00666", \
                            "0.184241, 0.204374, 0.227588, 0.24882, 0.296334, 0.337425, 0.424405, 0.495988, 0.641526, 0.758178, 0.992094, 1.17922");
                }
                fall_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.0937799, 0.134592");
                    values ("0.0221315, 0.0263855, 0.0317273, 0.0370366, 0.0504324, 0.0637882, 0.0976646, 0.131547, 0.217637, 0.303707, 0.522345, 0.740914", \
                            "0.0220429, 0.0263268, 0.0316909, 0.0370117, 0.0504255, 0.0637823, 0.0976723, 0.131551, 0.217631, 0.3037, 0.522314, 0.740917", \
                            "0.022575, 0.0265557, 0.0316689, 0.0368409, 0.05027, 0.0637302, 0.0976574, 0.131545, 0.217634, 0.303709, 0.522352, 0.740923", \
                            "0.0276033, 0.0311029, 0.0354535, 0.0399665, 0.0519325, 0.0644169, 0.0976047, 0.131545, 0.21763, 0.303708, 0.522338, 0.740929", \
                            "0.0320364, 0.0364332, 0.0414495, 0.0457888, 0.0564742, 0.0678761, 0.0988612, 0.131615, 0.21764, 0.303688, 0.522326, 0.740916", \
                            "0.0421568, 0.0475018, 0.0535176, 0.0589713, 0.0712106, 0.0818794, 0.108438, 0.137655, 0.21826, 0.303705, 0.522343, 0.740872", \
                            "0.0516232, 0.0578826, 0.0648324, 0.0710897, 0.0849333, 0.0970298, 0.123416, 0.149558, 0.223966, 0.30499, 0.522349, 0.740928", \
                            "0.0715101, 0.0796149, 0.0885476, 0.0964844, 0.113719, 0.128494, 0.16011, 0.187242, 0.251164, 0.322591, 0.524434, 0.740909", \
                            "0.0894253, 0.0992327, 0.109959, 0.11943, 0.139809, 0.157024, 0.193218, 0.223757, 0.289227, 0.352904, 0.538727, 0.743942", \
                            "0.126335, 0.13956, 0.153997, 0.166569, 0.19339, 0.215636, 0.261445, 0.299071, 0.37749, 0.443963, 0.603163, 0.784099", \
                            "0.159162, 0.175511, 0.193236, 0.208632, 0.241229, 0.268045, 0.322404, 0.366376, 0.456523, 0.53144, 0.692135, 0.853489");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00820343, 0.0145243, 0.0208451, 0.0529678, 0.134592");
                    values ("0.0852232, 0.0936886, 0.114726, 0.166924, 0.232486, 0.297955, 0.6292, 1.47258", \
                            "0.0903624, 0.0989624, 0.120253, 0.172909, 0.238835, 0.304351, 0.63516, 1.47815", \
                            "0.103988, 0.112601, 0.133984, 0.186942, 0.253169, 0.31891, 0.651179, 1.49113", \
                            "0.13467, 0.143209, 0.164471, 0.217374, 0.28373, 0.349676, 0.682708, 1.52624", \
                            "0.167553, 0.176644, 0.197967, 0.250744, 0.317044, 0.382994, 0.716239, 1.55957", \
                            "0.195675, 0.205933, 0.229938, 0.283631, 0.349901, 0.415836, 0.749168, 1.59277", \
                            "0.297969, 0.313033, 0.347181, 0.419426, 0.496868, 0.565962, 0.899851, 1.74412", \
                            "0.384976, 0.405582, 0.451425, 0.544567, 0.639998, 0.722876, 1.07285, 1.91802", \
                            "0.454744, 0.480327, 0.53699, 0.650443, 0.763442, 0.8593, 1.24478, 2.09165");
                }
                rise_transition ("del_1_9_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00820343, 0.0145243, 0.0208451, 0.0529678, 0.134592");
                    values ("0.0532446, 0.0643474, 0.0923602, 0.163004, 0.252393, 0.341615, 0.794332, 1.94346", \
                            "0.053257, 0.064347, 0.0923615, 0.163019, 0.252385, 0.341629, 0.794301, 1.94348", \
                            "0.0532686, 0.0643498, 0.0923586, 0.163012, 0.252402, 0.341631, 0.794331, 1.94336", \
                            "0.0536538, 0.0645831, 0.0924258, 0.163015, 0.252393, 0.341605, 0.794332, 1.94342", \
                            "0.059638, 0.0696222, 0.0954991, 0.163307, 0.252402, 0.341636, 0.794295, 1.9434", \
                            "0.0683979, 0.0783958, 0.102646, 0.167362, 0.253101, 0.341643, 0.794339, 1.94338", \
                            "0.106647, 0.118657, 0.146788, 0.210022, 0.284409, 0.362785, 0.79466, 1.94347", \
                            "0.150894, 0.16492, 0.196938, 0.266469, 0.344143, 0.416787, 0.814658, 1.94343", \
                            "0.193448, 0.209511, 0.245561, 0.321295, 0.403714, 0.479508, 0.85405, 1.94439");
                }
                cell_fall ("del_1_9_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.134592");
                    values ("0.0348652, 0.0386367, 0.0476327, 0.0584775, 0.0690168, 0.0951989, 0.12099, 0.185894, 0.250563, 0.578138", \
                            "0.0400434, 0.0438377, 0.0528677, 0.063737, 0.074293, 0.100501, 0.12632, 0.191342, 0.255827, 0.582957", \
                            "0.0510665, 0.0548284, 0.0638784, 0.074801, 0.0853972, 0.111668, 0.137525, 0.202582, 0.267291, 0.594984", \
                            "0.0728983, 0.0774244, 0.0877377, 0.0994533, 0.110233, 0.136616, 0.162567, 0.227747, 0.292514, 0.62022", \
                            "0.108904, 0.115352, 0.129678, 0.145338, 0.159347, 0.190888, 0.219187, 0.285288, 0.350279, 0.678368", \
                            "0.138001, 0.146534, 0.16538, 0.185657, 0.203425, 0.242075, 0.275552, 0.349773, 0.416364, 0.745143", \
                            "0.159946, 0.170358, 0.193317, 0.217919, 0.239313, 0.285162, 0.323879, 0.407214, 0.479988, 0.811696", \
                            "0.194981, 0.209274, 0.240747, 0.274348, 0.30333, 0.364677, 0.415341, 0.519979, 0.60709, 0.964231", \
                            "0.217112, 0.234842, 0.273925, 0.315519, 0.351335, 0.426711, 0.488466, 0.613919, 0.715612, 1.11189");
                }
                fall_transition ("del_1_9_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.134592");
                    values ("0.0220748, 0.0263381, 0.0370106, 0.0504166, 0.0637759, 0.0976635, 0.131551, 0.217636, 0.303686, 0.740877", \
                            "0.0220395, 0.0263152, 0.036997, 0.050416, 0.0637725, 0.0976681, 0.13154, 0.217627, 0.303693, 0.740876", \
                            "0.0222598, 0.0263976, 0.0368907, 0.0503497, 0.0637489, 0.0976602, 0.131551, 0.217631, 0.303709, 0.740876", \
                            "0.0280751, 0.0320872, 0.0416759, 0.0537123, 0.0661193, 0.0985027, 0.131678, 0.217635, 0.303707, 0.740927", \
                            "0.0430572, 0.0478424, 0.0589358, 0.0717854, 0.0839164, 0.113042, 0.142444, 0.221949, 0.304945, 0.740926", \
                            "0.059747, 0.0655399, 0.0785846, 0.0930648, 0.106298, 0.137153, 0.166129, 0.238558, 0.31601, 0.740931", \
                            "0.0755306, 0.0823098, 0.097295, 0.113571, 0.128121, 0.160979, 0.191108, 0.262977, 0.334896, 0.74392", \
                            "0.109727, 0.118512, 0.137634, 0.157885, 0.175456, 0.213562, 0.246879, 0.322985, 0.394371, 0.77002", \
                            "0.14175, 0.152373, 0.175276, 0.199119, 0.219565, 0.262944, 0.299879, 0.381199, 0.455151, 0.813863");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.134592");
                    values ("0.0655666, 0.0744519, 0.0962531, 0.123107, 0.149479, 0.2156, 0.281344, 0.447397, 0.613434, 1.4566", \
                            "0.0687585, 0.0776575, 0.0995762, 0.126655, 0.153262, 0.219882, 0.285796, 0.452156, 0.617606, 1.46063", \
                            "0.0796372, 0.0884094, 0.110164, 0.137219, 0.163911, 0.230868, 0.297132, 0.464221, 0.630449, 1.47123", \
                            "0.0939329, 0.10258, 0.124119, 0.151013, 0.177623, 0.244554, 0.310915, 0.478325, 0.644873, 1.48738", \
                            "0.108939, 0.117407, 0.138759, 0.165502, 0.192007, 0.258804, 0.32514, 0.492654, 0.659361, 1.50261", \
                            "0.141371, 0.151466, 0.173669, 0.199977, 0.226268, 0.292718, 0.358879, 0.5263, 0.69312, 1.53731", \
                            "0.16808, 0.180121, 0.206724, 0.23538, 0.261255, 0.327382, 0.39334, 0.560518, 0.727285, 1.57183", \
                            "0.21837, 0.234256, 0.26925, 0.30661, 0.339042, 0.408576, 0.474071, 0.640587, 0.807035, 1.65156", \
                            "0.259725, 0.278808, 0.320905, 0.365757, 0.404577, 0.487055, 0.555777, 0.721588, 0.887655, 1.73165", \
                            "0.337388, 0.362521, 0.418053, 0.477393, 0.52862, 0.63701, 0.726501, 0.910167, 1.07525, 1.91741", \
                            "0.40192, 0.431823, 0.498151, 0.569341, 0.630939, 0.761254, 0.868583, 1.08747, 1.26438, 2.10427");
                }
                rise_transition ("del_1_11_10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.134592");
                    values ("0.0532053, 0.0643137, 0.0923448, 0.127738, 0.163003, 0.252381, 0.34161, 0.568037, 0.794337, 1.94336", \
                            "0.0531782, 0.0643017, 0.0923397, 0.127736, 0.163009, 0.252401, 0.341616, 0.568031, 0.794284, 1.94342", \
                            "0.0530188, 0.0641952, 0.0923111, 0.127724, 0.163003, 0.252399, 0.34163, 0.568042, 0.794299, 1.94347", \
                            "0.0529937, 0.0637744, 0.0921545, 0.127692, 0.163005, 0.252388, 0.34161, 0.568027, 0.79428, 1.94336", \
                            "0.056249, 0.0661891, 0.0924618, 0.127487, 0.162962, 0.2524, 0.341626, 0.568069, 0.794284, 1.94347", \
                            "0.0701764, 0.0782787, 0.10087, 0.131854, 0.164532, 0.252311, 0.341604, 0.568039, 0.79434, 1.94348", \
                            "0.0815008, 0.0926827, 0.11491, 0.142582, 0.172422, 0.254289, 0.341483, 0.568053, 0.794313, 1.94349", \
                            "0.106345, 0.119783, 0.148382, 0.178742, 0.203857, 0.274298, 0.352262, 0.568156, 0.794349, 1.94347", \
                            "0.129251, 0.144926, 0.177852, 0.212075, 0.241643, 0.306388, 0.376518, 0.576772, 0.794659, 1.94335", \
                            "0.175029, 0.195609, 0.238176, 0.281251, 0.317626, 0.394464, 0.45909, 0.629365, 0.823576, 1.94352", \
                            "0.213797, 0.238763, 0.290291, 0.34173, 0.384841, 0.473727, 0.547753, 0.708203, 0.882179, 1.94395");
                }
                cell_fall ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.0937799, 0.134592");
                    values ("0.0138779, 0.0159151, 0.0183426, 0.0206696, 0.0263899, 0.0320001, 0.0461012, 0.0601211, 0.0956497, 0.131122, 0.221235, 0.311213", \
                            "0.0192562, 0.0212997, 0.0237795, 0.0261651, 0.0319964, 0.0376713, 0.0518592, 0.0659276, 0.101527, 0.13705, 0.227219, 0.317302", \
                            "0.0280368, 0.0314832, 0.0351612, 0.0383235, 0.0449454, 0.0506706, 0.0649512, 0.0790731, 0.114751, 0.150324, 0.240587, 0.330769", \
                            "0.0349439, 0.0395697, 0.0445224, 0.0487876, 0.0577368, 0.0650542, 0.0800984, 0.0942334, 0.129941, 0.165537, 0.255836, 0.346064", \
                            "0.0402416, 0.0458743, 0.0519066, 0.0571071, 0.0680204, 0.0769277, 0.0949112, 0.109471, 0.145163, 0.180759, 0.271076, 0.361311", \
                            "0.0492013, 0.0568204, 0.0649695, 0.0719932, 0.0867316, 0.0987438, 0.122871, 0.142013, 0.18041, 0.215953, 0.306229, 0.396467", \
                            "0.0554767, 0.0648422, 0.0748339, 0.0834304, 0.101444, 0.116109, 0.145493, 0.168712, 0.214613, 0.251309, 0.341463, 0.431662", \
                            "0.0643509, 0.0772141, 0.0909134, 0.102661, 0.127181, 0.147076, 0.186784, 0.218013, 0.279267, 0.327174, 0.423035, 0.513026", \
                            "0.0685828, 0.0845329, 0.101457, 0.115975, 0.146188, 0.170633, 0.219256, 0.257364, 0.331819, 0.389747, 0.503205, 0.594725", \
                            "0.0691234, 0.0909651, 0.114297, 0.134287, 0.17587, 0.209427, 0.275844, 0.327624, 0.428106, 0.505756, 0.656593, 0.773882", \
                            "0.0623, 0.089196, 0.117856, 0.14252, 0.193867, 0.23536, 0.317309, 0.380991, 0.50407, 0.598732, 0.781701, 0.923202");
                }
                fall_transition ("del_1_11_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00127051, 0.00224946, 0.0032284, 0.00571592, 0.00820343, 0.0145243, 0.0208451, 0.0369065, 0.0529678, 0.0937799, 0.134592");
                    values ("0.00911535, 0.0117549, 0.0150754, 0.0183552, 0.0264635, 0.0342464, 0.0533245, 0.0720751, 0.119486, 0.166859, 0.287263, 0.407675", \
                            "0.00992553, 0.0121569, 0.0151936, 0.0183531, 0.0264631, 0.0342462, 0.0533258, 0.0720748, 0.119481, 0.166863, 0.287251, 0.407667", \
                            "0.0173691, 0.0187982, 0.0204355, 0.022512, 0.0288138, 0.0355362, 0.0534263, 0.0720792, 0.119487, 0.166855, 0.287263, 0.407674", \
                            "0.0257044, 0.0271352, 0.0291017, 0.0311056, 0.0358717, 0.0411398, 0.0564854, 0.0733018, 0.11948, 0.166871, 0.287268, 0.407649", \
                            "0.0330423, 0.0346127, 0.0367441, 0.0388996, 0.0442125, 0.0491606, 0.06214, 0.0772536, 0.120281, 0.166862, 0.287273, 0.40765", \
                            "0.0479486, 0.0498083, 0.0523217, 0.0548495, 0.0610798, 0.0669132, 0.0801248, 0.0921827, 0.128712, 0.170515, 0.287275, 0.407681", \
                            "0.0613624, 0.063468, 0.0663043, 0.0691717, 0.0762144, 0.0828318, 0.0977996, 0.110923, 0.142713, 0.180198, 0.289126, 0.407673", \
                            "0.0893341, 0.091862, 0.0953188, 0.0988557, 0.107519, 0.115653, 0.134014, 0.150159, 0.184791, 0.215359, 0.308275, 0.415139", \
                            "0.114689, 0.117618, 0.121659, 0.125756, 0.135844, 0.145283, 0.166547, 0.185181, 0.225049, 0.25876, 0.339966, 0.436444", \
                            "0.167246, 0.171062, 0.176342, 0.181716, 0.194762, 0.206841, 0.233881, 0.25731, 0.307161, 0.349065, 0.436543, 0.514892", \
                            "0.214451, 0.219163, 0.225622, 0.232235, 0.248089, 0.262668, 0.294745, 0.322337, 0.380568, 0.429226, 0.530551, 0.614353");
                }
            }
        }
    }
}
