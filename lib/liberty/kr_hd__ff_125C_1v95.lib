library ("kr_hd__ff_125C_1v95") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.500000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ff_125C_1v95";
    operating_conditions ("ff_125C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : 125.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_6") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6");
    }
    power_lut_template ("power_inputs_7") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_6_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_6_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_2_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    /* kr_hd__inv_1: from its Magic RC extraction, sha256 d0162b1ca2472aae, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__inv_1") {
        leakage_power () {
            value : 0.2176362;
            when : "!A";
        }
        leakage_power () {
            value : 380.0271150;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 190.1223756;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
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
        pin ("A") {
            capacitance : 0.0026858;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0026511;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0027204;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0019780, -0.0036493, -0.0075017, -0.0185800, -0.0485088, -0.1284599, -0.3420965", \
                        "-0.0023057, -0.0036903, -0.0076803, -0.0187068, -0.0485308, -0.1284906, -0.3421579", \
                        "-0.0018129, -0.0034099, -0.0076032, -0.0187130, -0.0485636, -0.1285115, -0.3423361", \
                        "0.0001621, -0.0017355, -0.0064870, -0.0181502, -0.0482262, -0.1283322, -0.3419679", \
                        "0.0064736, 0.0042990, -0.0013953, -0.0146621, -0.0464008, -0.1274333, -0.3415366", \
                        "0.0223355, 0.0201470, 0.0130726, -0.0023152, -0.0376489, -0.1225378, -0.3390641", \
                        "0.0585505, 0.0559701, 0.0485065, 0.0311314, -0.0100973, -0.1048659, -0.3295089");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0098477, 0.0119425, 0.0162574, 0.0277231, 0.0580745, 0.1386565, 0.3540324", \
                        "0.0102164, 0.0114620, 0.0160547, 0.0276744, 0.0580694, 0.1387170, 0.3541962", \
                        "0.0108627, 0.0123711, 0.0165255, 0.0277910, 0.0581581, 0.1388145, 0.3541475", \
                        "0.0132906, 0.0145913, 0.0183951, 0.0291086, 0.0588010, 0.1390465, 0.3542606", \
                        "0.0196888, 0.0208202, 0.0240689, 0.0337141, 0.0620258, 0.1408249, 0.3551517", \
                        "0.0354453, 0.0363546, 0.0385022, 0.0467393, 0.0727042, 0.1482720, 0.3592116", \
                        "0.0709886, 0.0720732, 0.0736981, 0.0799258, 0.1021657, 0.1723525, 0.3755721");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 1.488654;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.014034, 0.017074, 0.024453, 0.043688, 0.094587, 0.230098, 0.591597", \
                        "0.017515, 0.020644, 0.028073, 0.047419, 0.098547, 0.233550, 0.596108", \
                        "0.021714, 0.026141, 0.036277, 0.056404, 0.107426, 0.243671, 0.605306", \
                        "0.026388, 0.032294, 0.047137, 0.075271, 0.128491, 0.264205, 0.625776", \
                        "0.029888, 0.038396, 0.059353, 0.099506, 0.174026, 0.313598, 0.673134", \
                        "0.026757, 0.042143, 0.069798, 0.126272, 0.232099, 0.422187, 0.787745", \
                        "0.015894, 0.033300, 0.072033, 0.148196, 0.299023, 0.569060, 1.050204");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.017309, 0.021781, 0.033423, 0.063014, 0.141313, 0.349799, 0.897617", \
                        "0.020853, 0.024990, 0.036362, 0.065997, 0.144440, 0.352963, 0.900635", \
                        "0.026610, 0.031801, 0.044791, 0.073647, 0.151080, 0.360333, 0.910067", \
                        "0.031969, 0.040220, 0.057584, 0.093749, 0.170961, 0.378178, 0.926997", \
                        "0.040168, 0.052969, 0.075308, 0.122975, 0.217466, 0.421950, 0.970323", \
                        "0.054776, 0.070123, 0.102078, 0.164021, 0.289714, 0.531088, 1.073585", \
                        "0.083334, 0.098310, 0.140293, 0.223726, 0.388705, 0.712353, 1.325395");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.009014, 0.013164, 0.022558, 0.049246, 0.120107, 0.309559, 0.815158", \
                        "0.011366, 0.014242, 0.023052, 0.049233, 0.119879, 0.309042, 0.817089", \
                        "0.019747, 0.021845, 0.029161, 0.051728, 0.120054, 0.309428, 0.816901", \
                        "0.035209, 0.036236, 0.045673, 0.066444, 0.126025, 0.308940, 0.816816", \
                        "0.062707, 0.063124, 0.076747, 0.104749, 0.161972, 0.320605, 0.815916", \
                        "0.114555, 0.121632, 0.137745, 0.175583, 0.251527, 0.399789, 0.833408", \
                        "0.259819, 0.242614, 0.258438, 0.315340, 0.417094, 0.605675, 0.993277");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.016119, 0.022574, 0.039404, 0.084207, 0.205567, 0.527675, 1.373878", \
                        "0.018433, 0.024253, 0.039348, 0.084089, 0.206409, 0.528199, 1.373598", \
                        "0.029254, 0.032362, 0.044997, 0.085560, 0.206908, 0.528904, 1.376206", \
                        "0.040608, 0.045815, 0.062431, 0.098224, 0.206770, 0.528939, 1.374612", \
                        "0.070939, 0.069702, 0.089036, 0.135999, 0.235427, 0.524878, 1.376838", \
                        "0.122475, 0.123802, 0.144080, 0.198099, 0.320711, 0.589156, 1.379833", \
                        "0.263588, 0.235293, 0.258069, 0.323494, 0.470458, 0.784921, 1.488654");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 760.7985450;
            when : "!A";
        }
        leakage_power () {
            value : 129.6795825;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 445.2390637;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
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
        pin ("A") {
            capacitance : 0.0021860;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021586;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022134;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0233442, 0.0219515, 0.0159879, -0.0002826, -0.0462901, -0.1802767, -0.5724005", \
                        "0.0235316, 0.0217242, 0.0158100, -0.0004366, -0.0464316, -0.1803695, -0.5725121", \
                        "0.0239099, 0.0218878, 0.0159177, -0.0002820, -0.0463121, -0.1802364, -0.5723520", \
                        "0.0270013, 0.0239550, 0.0175658, 0.0010543, -0.0449643, -0.1789807, -0.5711835", \
                        "0.0327183, 0.0299871, 0.0229305, 0.0054046, -0.0411530, -0.1754702, -0.5678999", \
                        "0.0462914, 0.0433520, 0.0359949, 0.0171968, -0.0312021, -0.1663607, -0.5592485", \
                        "0.0780567, 0.0747901, 0.0664088, 0.0454632, -0.0064816, -0.1444868, -0.5389662");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0185603, 0.0204840, 0.0259633, 0.0417282, 0.0879499, 0.2229802, 0.6183229", \
                        "0.0181919, 0.0203808, 0.0258623, 0.0415868, 0.0878495, 0.2229295, 0.6183327", \
                        "0.0188778, 0.0211370, 0.0260669, 0.0417263, 0.0879152, 0.2229470, 0.6183619", \
                        "0.0216074, 0.0232801, 0.0279492, 0.0430993, 0.0889420, 0.2238304, 0.6190620", \
                        "0.0267756, 0.0278977, 0.0324515, 0.0470359, 0.0922028, 0.2264999, 0.6215151", \
                        "0.0413615, 0.0425180, 0.0462926, 0.0593977, 0.1025008, 0.2350156, 0.6287983", \
                        "0.0765441, 0.0774554, 0.0803114, 0.0908146, 0.1306305, 0.2577292, 0.6484173");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.274623;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.067158, 0.070261, 0.078690, 0.097974, 0.142507, 0.259015, 0.594988", \
                        "0.070023, 0.073215, 0.081824, 0.101104, 0.145623, 0.261973, 0.599260", \
                        "0.078945, 0.082371, 0.090387, 0.110045, 0.154387, 0.270482, 0.606665", \
                        "0.099351, 0.102705, 0.111079, 0.130311, 0.175052, 0.291138, 0.628090", \
                        "0.129124, 0.132814, 0.141880, 0.163020, 0.209784, 0.326891, 0.662878", \
                        "0.173391, 0.177736, 0.188466, 0.211573, 0.261185, 0.379740, 0.712825", \
                        "0.244227, 0.249300, 0.261616, 0.287729, 0.342641, 0.466670, 0.798437");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.054944, 0.058680, 0.067893, 0.091064, 0.153511, 0.335656, 0.860813", \
                        "0.058634, 0.062124, 0.071286, 0.094476, 0.157012, 0.338605, 0.866058", \
                        "0.067337, 0.070882, 0.079943, 0.102800, 0.164959, 0.347144, 0.874724", \
                        "0.083413, 0.087672, 0.096753, 0.119718, 0.181654, 0.363617, 0.889312", \
                        "0.105975, 0.108550, 0.119019, 0.143453, 0.205254, 0.385599, 0.912288", \
                        "0.126824, 0.130435, 0.142411, 0.170440, 0.233793, 0.413110, 0.937213", \
                        "0.138050, 0.143750, 0.157600, 0.190550, 0.261090, 0.441669, 0.966859");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.022245, 0.023298, 0.029659, 0.048289, 0.099852, 0.257950, 0.735671", \
                        "0.021507, 0.023173, 0.029680, 0.047583, 0.099825, 0.257873, 0.737715", \
                        "0.020649, 0.022782, 0.029667, 0.048265, 0.099868, 0.258571, 0.735439", \
                        "0.026151, 0.025113, 0.031225, 0.049067, 0.100555, 0.259142, 0.737389", \
                        "0.033689, 0.032496, 0.038108, 0.056181, 0.106716, 0.259455, 0.738579", \
                        "0.044420, 0.043548, 0.048959, 0.066315, 0.114527, 0.264676, 0.738748", \
                        "0.068584, 0.063749, 0.069283, 0.087480, 0.132479, 0.276225, 0.739896");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.021998, 0.024451, 0.034398, 0.066069, 0.162648, 0.445397, 1.271252", \
                        "0.021252, 0.024655, 0.034480, 0.065694, 0.160741, 0.450125, 1.272994", \
                        "0.020778, 0.024584, 0.034721, 0.064785, 0.162279, 0.443278, 1.273365", \
                        "0.025578, 0.027329, 0.037062, 0.067393, 0.161972, 0.449393, 1.272138", \
                        "0.039237, 0.033357, 0.042983, 0.071827, 0.163478, 0.451517, 1.268556", \
                        "0.045674, 0.043626, 0.054570, 0.083318, 0.170980, 0.444955, 1.271846", \
                        "0.076045, 0.062969, 0.072649, 0.103862, 0.188416, 0.455874, 1.274623");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 1199.1343650;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 440.1374250;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 1200.9675600;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 547.1360700;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 1199.4243300;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 440.4254400;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 1201.2577200;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 547.1360700;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 846.9523725;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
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
        pin ("CLK") {
            capacitance : 0.0097652;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0097025;
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    values("0.0895048, 0.0898987, 0.0905013, 0.0926476, 0.1003111, 0.1034933");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    values("0.0673860, 0.0669745, 0.0670482, 0.0713753, 0.0869971, 0.0937230");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    values("0.0421467, 0.0416393, 0.0416179, 0.0426307, 0.0444752, 0.0453445");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    values("0.0112992, 0.0108644, 0.0108834, 0.0120151, 0.0149699, 0.0160013");
                }
                when : "!D&!Q";
            }
            max_transition : 0.339879;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0098278;
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.339879");
                    values("0.183599, 0.567465");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.339879");
                    values("0.115274, 0.567465");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014613;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014978;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0029670, 0.0030168, 0.0031185, 0.0032435, 0.0035878, 0.0043232, 0.0060155");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0051640, 0.0051456, 0.0052759, 0.0053103, 0.0056062, 0.0063844, 0.0080694");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014247;
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.339879");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.024414, -0.073633, -0.119124", \
                        "-0.067077, -0.086329, -0.069468");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.339879");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.030013, 0.218604, 0.752946", \
                        "-0.018661, 0.249975, 0.898848");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.339879");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.091536, 0.326807, 0.871370", \
                        "0.163757, 0.419712, 1.065848");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.339879");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.083561, 0.034912, -0.009049", \
                        "0.129645, 0.103327, 0.122529");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0750894, 0.0723542, 0.0658823, 0.0499483, 0.0050744, -0.1236403, -0.4958963", \
                        "0.0744356, 0.0719562, 0.0656771, 0.0498107, 0.0046167, -0.1238517, -0.4964091", \
                        "0.0747053, 0.0724283, 0.0660396, 0.0497711, 0.0051366, -0.1233141, -0.4960064", \
                        "0.0774035, 0.0749732, 0.0687802, 0.0523562, 0.0078607, -0.1204920, -0.4934898", \
                        "0.0861015, 0.0837044, 0.0775938, 0.0609969, 0.0162867, -0.1123404, -0.4850923", \
                        "0.0892761, 0.0871221, 0.0806962, 0.0641906, 0.0192912, -0.1089346, -0.4820832");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.1141704, 0.1157202, 0.1208368, 0.1363747, 0.1803743, 0.3105342, 0.6899631", \
                        "0.1137995, 0.1154482, 0.1203897, 0.1361931, 0.1798361, 0.3101013, 0.6895692", \
                        "0.1141347, 0.1156980, 0.1205654, 0.1360134, 0.1800545, 0.3101657, 0.6895887", \
                        "0.1177459, 0.1194247, 0.1242573, 0.1394709, 0.1835216, 0.3137283, 0.6927477", \
                        "0.1343548, 0.1358064, 0.1406186, 0.1555426, 0.1994258, 0.3293927, 0.7083516", \
                        "0.1477525, 0.1492630, 0.1543589, 0.1689085, 0.2122392, 0.3417303, 0.7213113");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.186514;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.154737, 0.158024, 0.167412, 0.188649, 0.235557, 0.350125, 0.671798", \
                        "0.158909, 0.162282, 0.171721, 0.192859, 0.239926, 0.354237, 0.676978", \
                        "0.167457, 0.171231, 0.180261, 0.201414, 0.248363, 0.362819, 0.685798", \
                        "0.185317, 0.189707, 0.198673, 0.219911, 0.266783, 0.381455, 0.704513", \
                        "0.221600, 0.225652, 0.235042, 0.256218, 0.303134, 0.417675, 0.740676", \
                        "0.233102, 0.236362, 0.245848, 0.267158, 0.314275, 0.428722, 0.752381");
                }
                cell_rise ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.224828, 0.228088, 0.237518, 0.260206, 0.319049, 0.487509, 0.976913", \
                        "0.228053, 0.231444, 0.241099, 0.263687, 0.322410, 0.490863, 0.980157", \
                        "0.235441, 0.238937, 0.248561, 0.271146, 0.329851, 0.498450, 0.987837", \
                        "0.254559, 0.258479, 0.268230, 0.291029, 0.349164, 0.517733, 1.005885", \
                        "0.318686, 0.322028, 0.332714, 0.355526, 0.413972, 0.582541, 1.072831", \
                        "0.365704, 0.369784, 0.382414, 0.404003, 0.462684, 0.629171, 1.124246");
                }
                fall_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.028012, 0.030528, 0.036516, 0.055196, 0.105177, 0.254669, 0.714279", \
                        "0.027949, 0.030268, 0.036785, 0.055545, 0.105572, 0.255738, 0.711350", \
                        "0.028463, 0.029952, 0.036553, 0.055008, 0.105563, 0.255083, 0.712136", \
                        "0.030182, 0.030058, 0.036856, 0.055678, 0.105205, 0.254815, 0.713711", \
                        "0.029384, 0.030722, 0.037050, 0.055516, 0.105561, 0.254924, 0.711914", \
                        "0.028401, 0.030993, 0.037470, 0.056361, 0.105905, 0.255235, 0.714783");
                }
                related_pin : "CLK";
                rise_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.339879");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.030407, 0.030482, 0.040159, 0.068270, 0.153485, 0.423492, 1.183999", \
                        "0.030343, 0.030570, 0.040418, 0.068182, 0.153965, 0.423461, 1.184074", \
                        "0.030266, 0.030548, 0.040258, 0.068009, 0.155704, 0.423988, 1.184276", \
                        "0.029707, 0.031719, 0.040631, 0.068795, 0.156005, 0.420333, 1.186514", \
                        "0.033172, 0.033171, 0.042243, 0.069675, 0.156256, 0.416194, 1.183831", \
                        "0.034095, 0.034662, 0.044139, 0.071154, 0.156238, 0.422136, 1.185257");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 2676.3711000;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 1158.4394250;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 2335.1211000;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 572.2518750;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 2676.6694500;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 1158.7346550;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 2335.4604000;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 572.2518750;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 1685.6624850;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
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
        pin ("CLK") {
            capacitance : 0.0149993;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0132831;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0913774, 0.0914919, 0.0917456, 0.0934656, 0.1007887, 0.1233474, 0.2993016");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0612866, 0.0589128, 0.0571375, 0.0574435, 0.0617967, 0.0775833, 0.1190760");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0305347, 0.0302059, 0.0305581, 0.0316142, 0.0334173, 0.0371048, 0.0457474");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("-0.0001416, -0.0010686, -0.0017857, -0.0024133, -0.0020526, 0.0008534, 0.0093397");
                }
                when : "!D&!Q";
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0167155;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.248020, 0.834333, 2.501000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.107465, 0.834333, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0013549;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014520;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0047963, 0.0048618, 0.0049437, 0.0052077, 0.0059141, 0.0075502, 0.0113345");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0052840, 0.0053969, 0.0053989, 0.0058311, 0.0065022, 0.0082382, 0.0119195");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012578;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.031413, -0.027490, 0.033870", \
                        "-0.040674, -0.019141, 0.135742", \
                        "-0.004378, -0.007552, 0.137500");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.046810, 0.110937, 0.473730", \
                        "-0.045068, 0.049740, 0.376107", \
                        "0.125667, 0.283659, 0.825000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.089941, 0.264600, 0.646240", \
                        "0.152148, 0.302083, 0.662500", \
                        "0.107536, 0.310807, 0.902539");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.185645, 0.180859, 0.252262", \
                        "0.305273, 0.289323, 0.378255", \
                        "0.561816, 0.522786, 0.593164");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.0913345, 0.0887395, 0.0798899, 0.0558172, -0.0144843, -0.2346762, -0.9407527", \
                        "0.0916553, 0.0881188, 0.0791417, 0.0559295, -0.0150096, -0.2353845, -0.9413407", \
                        "0.0903644, 0.0875681, 0.0791290, 0.0549346, -0.0152284, -0.2359921, -0.9414573", \
                        "0.0914343, 0.0886492, 0.0801290, 0.0558798, -0.0145256, -0.2347819, -0.9404148", \
                        "0.0981293, 0.0948742, 0.0859963, 0.0615792, -0.0085436, -0.2291090, -0.9349753", \
                        "0.1152257, 0.1120112, 0.1029576, 0.0784931, 0.0074066, -0.2130889, -0.9188104", \
                        "0.1532714, 0.1500258, 0.1412494, 0.1159823, 0.0441255, -0.1766668, -0.8825602");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.1276248, 0.1294884, 0.1347705, 0.1553325, 0.2246214, 0.4475102, 1.1626573", \
                        "0.1262763, 0.1283923, 0.1337072, 0.1543723, 0.2236971, 0.4464494, 1.1609023", \
                        "0.1250642, 0.1268310, 0.1325263, 0.1531976, 0.2223419, 0.4451039, 1.1596738", \
                        "0.1251455, 0.1268214, 0.1327932, 0.1533864, 0.2223770, 0.4454354, 1.1598298", \
                        "0.1306262, 0.1323629, 0.1381389, 0.1587204, 0.2278584, 0.4504118, 1.1649193", \
                        "0.1463961, 0.1479528, 0.1535923, 0.1740917, 0.2438777, 0.4659845, 1.1805388", \
                        "0.1888452, 0.1905435, 0.1959557, 0.2163501, 0.2856720, 0.5084087, 1.2234973");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.119262;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.169073, 0.170740, 0.177282, 0.193603, 0.232780, 0.335465, 0.653964", \
                        "0.173136, 0.175255, 0.181790, 0.198037, 0.237389, 0.340396, 0.659684", \
                        "0.182198, 0.184497, 0.191091, 0.207299, 0.246669, 0.349668, 0.670436", \
                        "0.202281, 0.204426, 0.211059, 0.227297, 0.266684, 0.369930, 0.689328", \
                        "0.240794, 0.242605, 0.249033, 0.265308, 0.305310, 0.408378, 0.726844", \
                        "0.305872, 0.306008, 0.312585, 0.331279, 0.370755, 0.474346, 0.793182", \
                        "0.412502, 0.414342, 0.420935, 0.438184, 0.478727, 0.582897, 0.901093");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.214622, 0.217015, 0.223766, 0.241619, 0.289930, 0.439795, 0.921523", \
                        "0.214761, 0.216943, 0.223637, 0.241446, 0.289742, 0.440512, 0.922748", \
                        "0.222527, 0.225019, 0.231857, 0.249663, 0.298077, 0.448030, 0.930606", \
                        "0.243488, 0.245325, 0.252002, 0.269922, 0.318207, 0.469306, 0.951210", \
                        "0.267299, 0.269932, 0.276564, 0.294523, 0.342525, 0.492974, 0.976382", \
                        "0.275563, 0.277028, 0.283816, 0.301793, 0.351520, 0.500010, 0.983625", \
                        "0.224504, 0.226512, 0.235954, 0.253733, 0.300028, 0.452697, 0.931323");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.026429, 0.027485, 0.031291, 0.045125, 0.085247, 0.220708, 0.679483", \
                        "0.029241, 0.027449, 0.031041, 0.045064, 0.085278, 0.220272, 0.677637", \
                        "0.029514, 0.027479, 0.031147, 0.045101, 0.085375, 0.220450, 0.680548", \
                        "0.027272, 0.027140, 0.031236, 0.044838, 0.085754, 0.220591, 0.678016", \
                        "0.027328, 0.026963, 0.031633, 0.045114, 0.085890, 0.220754, 0.679962", \
                        "0.027567, 0.028311, 0.032730, 0.046677, 0.086974, 0.220941, 0.677707", \
                        "0.033926, 0.029498, 0.034375, 0.048306, 0.088524, 0.222074, 0.675386");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.025457, 0.025202, 0.031691, 0.052155, 0.121708, 0.361475, 1.118003", \
                        "0.027858, 0.025171, 0.031665, 0.052136, 0.122474, 0.363386, 1.119089", \
                        "0.025614, 0.025171, 0.031688, 0.052604, 0.122533, 0.363809, 1.119262", \
                        "0.024688, 0.025175, 0.031584, 0.052346, 0.123252, 0.362592, 1.119240", \
                        "0.023931, 0.025504, 0.031615, 0.052240, 0.122656, 0.363560, 1.119138", \
                        "0.025381, 0.025349, 0.031963, 0.052914, 0.121390, 0.356054, 1.117949", \
                        "0.025404, 0.025637, 0.032028, 0.053220, 0.120952, 0.363556, 1.112768");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
