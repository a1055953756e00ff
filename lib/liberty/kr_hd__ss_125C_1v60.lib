library ("kr_hd__ss_125C_1v60") {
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
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 125.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_5") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5");
    }
    power_lut_template ("power_inputs_7") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_5_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_5_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.6000000000;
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
            value : 0.0281238;
            when : "!A";
        }
        leakage_power () {
            value : 8.4296128;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 4.2288683;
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
            capacitance : 0.0024984;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024468;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025500;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0012222, -0.0022055, -0.0049672, -0.0125042, -0.0328294, -0.0871354, -0.2322626", \
                        "-0.0013882, -0.0023650, -0.0050637, -0.0125670, -0.0328585, -0.0871862, -0.2322809", \
                        "-0.0014063, -0.0025632, -0.0052230, -0.0126784, -0.0329581, -0.0871519, -0.2322935", \
                        "-0.0016977, -0.0026535, -0.0054086, -0.0128314, -0.0329713, -0.0872263, -0.2323016", \
                        "-0.0012965, -0.0024232, -0.0053553, -0.0128757, -0.0330650, -0.0872659, -0.2323194", \
                        "-0.0000749, -0.0013086, -0.0045601, -0.0124251, -0.0328786, -0.0871916, -0.2322837", \
                        "0.0031064, 0.0017275, -0.0017068, -0.0103788, -0.0317420, -0.0866933, -0.2320390");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0067880, 0.0081202, 0.0110355, 0.0187461, 0.0390882, 0.0933046, 0.2384621", \
                        "0.0067339, 0.0077915, 0.0108903, 0.0186386, 0.0390506, 0.0932518, 0.2385133", \
                        "0.0066952, 0.0078102, 0.0107915, 0.0185638, 0.0390564, 0.0932678, 0.2384829", \
                        "0.0067662, 0.0080180, 0.0107411, 0.0184570, 0.0389201, 0.0931830, 0.2384893", \
                        "0.0074163, 0.0082736, 0.0110837, 0.0186056, 0.0389441, 0.0932070, 0.2384717", \
                        "0.0088367, 0.0097621, 0.0122252, 0.0194878, 0.0395330, 0.0930406, 0.2385405", \
                        "0.0121002, 0.0129370, 0.0153058, 0.0221198, 0.0414890, 0.0943206, 0.2390717");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 2.087617;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.023214, 0.028192, 0.040988, 0.073401, 0.160924, 0.391530, 1.006211", \
                        "0.027698, 0.032803, 0.045548, 0.078481, 0.165023, 0.398275, 1.011880", \
                        "0.038785, 0.044614, 0.057483, 0.090664, 0.178459, 0.410313, 1.023392", \
                        "0.056224, 0.064660, 0.083898, 0.119300, 0.205957, 0.437302, 1.051961", \
                        "0.078919, 0.095208, 0.124396, 0.178384, 0.273263, 0.504430, 1.118293", \
                        "0.112565, 0.138155, 0.183880, 0.267815, 0.411760, 0.658545, 1.270651", \
                        "0.175573, 0.203611, 0.271133, 0.397130, 0.621526, 0.991095, 1.634404");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.027901, 0.035022, 0.052251, 0.097859, 0.218875, 0.541070, 1.390486", \
                        "0.031656, 0.038842, 0.056630, 0.101977, 0.223356, 0.543642, 1.395709", \
                        "0.042939, 0.049947, 0.067213, 0.113288, 0.233747, 0.556175, 1.407076", \
                        "0.059708, 0.069675, 0.093252, 0.139389, 0.259816, 0.583487, 1.433429", \
                        "0.075467, 0.093845, 0.130317, 0.197620, 0.322235, 0.643201, 1.494058", \
                        "0.095722, 0.115954, 0.173790, 0.278886, 0.458295, 0.787332, 1.636003", \
                        "0.097647, 0.134780, 0.215449, 0.373336, 0.653359, 1.110470, 1.967066");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.017150, 0.022494, 0.039141, 0.083021, 0.200450, 0.517071, 1.356276", \
                        "0.016866, 0.022443, 0.039033, 0.083445, 0.201036, 0.516136, 1.357004", \
                        "0.022365, 0.026443, 0.040755, 0.083397, 0.201354, 0.514949, 1.356622", \
                        "0.037807, 0.041229, 0.053345, 0.088316, 0.201118, 0.515640, 1.355931", \
                        "0.062670, 0.069248, 0.085349, 0.120256, 0.213022, 0.516625, 1.356103", \
                        "0.112466, 0.113922, 0.139873, 0.191110, 0.287873, 0.536492, 1.353958", \
                        "0.217704, 0.206406, 0.241475, 0.316747, 0.459597, 0.696425, 1.385297");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.025428, 0.035715, 0.060001, 0.127206, 0.309680, 0.792484, 2.071960", \
                        "0.026611, 0.035297, 0.060425, 0.128547, 0.307472, 0.794255, 2.073635", \
                        "0.031601, 0.039210, 0.060056, 0.128534, 0.310942, 0.790524, 2.073419", \
                        "0.056813, 0.060848, 0.074122, 0.132959, 0.310681, 0.792376, 2.072760", \
                        "0.090454, 0.091510, 0.117108, 0.165901, 0.316151, 0.792919, 2.072440", \
                        "0.151282, 0.148901, 0.186919, 0.258299, 0.393956, 0.808384, 2.071847", \
                        "0.244889, 0.242303, 0.295799, 0.412199, 0.615742, 0.971288, 2.087617");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 16.8416800;
            when : "!A";
        }
        leakage_power () {
            value : 4.2891952;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 10.5654376;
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
            capacitance : 0.0020829;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020664;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020993;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0134884, 0.0123515, 0.0088705, -0.0014492, -0.0321884, -0.1229407, -0.3891705", \
                        "0.0133291, 0.0122983, 0.0088052, -0.0014746, -0.0321861, -0.1230443, -0.3892192", \
                        "0.0132375, 0.0121758, 0.0087035, -0.0015954, -0.0323374, -0.1231435, -0.3892924", \
                        "0.0131542, 0.0120122, 0.0085905, -0.0017407, -0.0324708, -0.1231495, -0.3892475", \
                        "0.0135813, 0.0126322, 0.0085613, -0.0018023, -0.0323998, -0.1230151, -0.3891873", \
                        "0.0151901, 0.0131776, 0.0094333, -0.0013416, -0.0320635, -0.1226649, -0.3886904", \
                        "0.0169222, 0.0153544, 0.0112805, 0.0002036, -0.0308322, -0.1215909, -0.3876376");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0120468, 0.0133385, 0.0171133, 0.0279855, 0.0592507, 0.1490854, 0.4162230", \
                        "0.0119411, 0.0132528, 0.0170207, 0.0279377, 0.0591844, 0.1490278, 0.4161222", \
                        "0.0118272, 0.0130930, 0.0169091, 0.0277817, 0.0590595, 0.1489894, 0.4160758", \
                        "0.0120560, 0.0133081, 0.0171091, 0.0277580, 0.0589883, 0.1488646, 0.4160310", \
                        "0.0124792, 0.0134546, 0.0167799, 0.0274684, 0.0587710, 0.1488022, 0.4159014", \
                        "0.0128505, 0.0138903, 0.0175069, 0.0279279, 0.0592172, 0.1489846, 0.4162422", \
                        "0.0154856, 0.0158544, 0.0190370, 0.0292745, 0.0600563, 0.1501414, 0.4169942");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.887596;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.127541, 0.134067, 0.148840, 0.181708, 0.256151, 0.452270, 1.019892", \
                        "0.132467, 0.137980, 0.153045, 0.186020, 0.260588, 0.457166, 1.025195", \
                        "0.143431, 0.148190, 0.163752, 0.196400, 0.271084, 0.468737, 1.035603", \
                        "0.169278, 0.175736, 0.190891, 0.222365, 0.297909, 0.496145, 1.063987", \
                        "0.228994, 0.235742, 0.250718, 0.283664, 0.358983, 0.553811, 1.123688", \
                        "0.315683, 0.321706, 0.339388, 0.377646, 0.458380, 0.657955, 1.223422", \
                        "0.412282, 0.421077, 0.443088, 0.488924, 0.580247, 0.784848, 1.352632");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.107187, 0.112732, 0.127975, 0.164859, 0.261581, 0.539701, 1.347636", \
                        "0.112208, 0.117484, 0.132799, 0.169658, 0.266187, 0.545039, 1.352208", \
                        "0.123577, 0.129559, 0.144848, 0.181710, 0.278474, 0.557455, 1.364733", \
                        "0.151499, 0.157480, 0.172683, 0.209143, 0.305579, 0.583979, 1.392255", \
                        "0.215671, 0.221957, 0.237693, 0.274631, 0.370841, 0.650788, 1.457963", \
                        "0.310864, 0.319761, 0.339908, 0.381710, 0.479891, 0.757613, 1.565120", \
                        "0.463349, 0.470739, 0.496601, 0.549243, 0.652821, 0.930113, 1.736893");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.035495, 0.037228, 0.048458, 0.077569, 0.163438, 0.425120, 1.208548", \
                        "0.035773, 0.037495, 0.048107, 0.077962, 0.163527, 0.424972, 1.207114", \
                        "0.035647, 0.037193, 0.047590, 0.078201, 0.162980, 0.425737, 1.208131", \
                        "0.034277, 0.037816, 0.048179, 0.078482, 0.163632, 0.425757, 1.206792", \
                        "0.039580, 0.041242, 0.050883, 0.079485, 0.164128, 0.424323, 1.208220", \
                        "0.078814, 0.053326, 0.065026, 0.093518, 0.173896, 0.428716, 1.209090", \
                        "0.090471, 0.077061, 0.089851, 0.117807, 0.195987, 0.438774, 1.212087");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.038876, 0.039899, 0.054104, 0.099703, 0.239451, 0.661305, 1.884154", \
                        "0.039365, 0.040490, 0.054374, 0.100145, 0.241973, 0.659465, 1.885641", \
                        "0.036673, 0.040389, 0.054203, 0.100171, 0.239755, 0.660064, 1.882849", \
                        "0.035846, 0.040193, 0.054778, 0.099966, 0.240575, 0.659210, 1.882781", \
                        "0.049698, 0.045564, 0.058944, 0.101292, 0.241797, 0.662368, 1.882744", \
                        "0.062473, 0.061047, 0.074177, 0.112988, 0.243064, 0.663777, 1.886331", \
                        "0.112763, 0.082548, 0.099919, 0.137680, 0.253795, 0.660943, 1.887596");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 26.7755680;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 10.0061408;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 26.8281440;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 13.7218912;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 26.8037600;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 10.0343120;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 26.8724160;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 13.7219024;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 19.3455168;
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
            capacitance : 0.0090981;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0089881;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0611398, 0.0611251, 0.0609184, 0.0609781, 0.0614014, 0.0650934, 0.0760051");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0418232, 0.0419952, 0.0422003, 0.0426774, 0.0443214, 0.0494213, 0.0626587");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0254331, 0.0251222, 0.0247973, 0.0247048, 0.0245522, 0.0245618, 0.0251035");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0071710, 0.0070326, 0.0069989, 0.0068669, 0.0069670, 0.0071269, 0.0079213");
                }
                when : "!D&!Q";
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0092081;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.374910, 0.834333, 2.501000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.232403, 0.834333, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014200;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015059;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0010668, 0.0011342, 0.0011623, 0.0011955, 0.0011967, 0.0012164, 0.0012538");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0057611, 0.0058776, 0.0056633, 0.0057405, 0.0057472, 0.0057728, 0.0058293");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013342;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.035612, -0.154932, -0.314193", \
                        "-0.157129, -0.264714, -0.377344", \
                        "-0.352441, -0.455924, -0.543750");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.058008, 0.205420, 0.829443", \
                        "-0.168115, 0.037760, 0.597982", \
                        "-0.126774, -0.021419, 0.656250");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.179264, 0.420117, 1.044238", \
                        "0.341162, 0.566862, 1.144271", \
                        "0.569857, 0.835937, 1.508398");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.152148, 0.025342, -0.133675", \
                        "0.312451, 0.196810, 0.084375", \
                        "0.481413, 0.387891, 0.277344");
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
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0436515, 0.0421817, 0.0386723, 0.0287696, -0.0009185, -0.0883270, -0.3423637", \
                        "0.0433629, 0.0422711, 0.0385268, 0.0285142, -0.0011846, -0.0885269, -0.3429269", \
                        "0.0431957, 0.0420495, 0.0385499, 0.0284210, -0.0012241, -0.0885334, -0.3430277", \
                        "0.0432938, 0.0420262, 0.0385830, 0.0284344, -0.0012144, -0.0885915, -0.3429926", \
                        "0.0441467, 0.0428761, 0.0393868, 0.0294477, -0.0003865, -0.0876246, -0.3419458", \
                        "0.0471122, 0.0459713, 0.0424676, 0.0323718, 0.0028196, -0.0846088, -0.3388232", \
                        "0.0538248, 0.0526295, 0.0490856, 0.0388997, 0.0091679, -0.0780856, -0.3323928");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0735456, 0.0748615, 0.0785748, 0.0892822, 0.1198101, 0.2062874, 0.4612557", \
                        "0.0733709, 0.0743695, 0.0781276, 0.0889557, 0.1196677, 0.2058234, 0.4608957", \
                        "0.0728438, 0.0739337, 0.0776940, 0.0883424, 0.1190533, 0.2051466, 0.4604893", \
                        "0.0725462, 0.0736033, 0.0772563, 0.0880603, 0.1185381, 0.2051994, 0.4601565", \
                        "0.0733816, 0.0746207, 0.0782777, 0.0889064, 0.1194341, 0.2060842, 0.4609453", \
                        "0.0780107, 0.0793399, 0.0828700, 0.0932891, 0.1239221, 0.2102154, 0.4653277", \
                        "0.1094616, 0.1107791, 0.1144411, 0.1250626, 0.1555429, 0.2454826, 0.4972765");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.764939;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.289314, 0.295221, 0.311586, 0.347200, 0.425277, 0.617927, 1.163240", \
                        "0.295085, 0.302656, 0.318403, 0.353870, 0.432005, 0.624500, 1.169117", \
                        "0.310492, 0.316525, 0.332029, 0.367828, 0.445626, 0.638918, 1.183131", \
                        "0.337932, 0.343937, 0.359813, 0.395313, 0.473480, 0.666713, 1.211062", \
                        "0.396714, 0.403500, 0.419442, 0.455073, 0.533251, 0.725658, 1.270814", \
                        "0.520195, 0.527123, 0.543460, 0.579102, 0.657593, 0.850837, 1.394898", \
                        "0.757438, 0.764556, 0.781266, 0.817562, 0.896486, 1.089719, 1.634417");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.426541, 0.432447, 0.447759, 0.483778, 0.575364, 0.835641, 1.587887", \
                        "0.429709, 0.436655, 0.452103, 0.488123, 0.579980, 0.840210, 1.592546", \
                        "0.441055, 0.447524, 0.463173, 0.498473, 0.590685, 0.851236, 1.603375", \
                        "0.463803, 0.471259, 0.486765, 0.522528, 0.614377, 0.874100, 1.626917", \
                        "0.521145, 0.527380, 0.542255, 0.579263, 0.671773, 0.931760, 1.684160", \
                        "0.656775, 0.666754, 0.685440, 0.717685, 0.808086, 1.071717, 1.819967", \
                        "1.546973, 1.554138, 1.570550, 1.607233, 1.698914, 2.076760, 2.716577");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.043780, 0.045845, 0.054824, 0.086048, 0.168533, 0.415501, 1.165346", \
                        "0.043216, 0.044459, 0.055404, 0.085785, 0.168664, 0.415959, 1.162076", \
                        "0.044087, 0.045196, 0.055503, 0.085448, 0.167756, 0.414860, 1.166939", \
                        "0.043505, 0.044304, 0.055641, 0.086090, 0.168364, 0.415568, 1.167024", \
                        "0.044774, 0.044135, 0.055948, 0.085796, 0.168460, 0.415385, 1.166770", \
                        "0.040809, 0.045246, 0.055477, 0.086014, 0.168825, 0.416420, 1.166415", \
                        "0.046496, 0.046974, 0.057463, 0.088128, 0.170181, 0.415857, 1.164269");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.048551, 0.048829, 0.060241, 0.101405, 0.230481, 0.629526, 1.762954", \
                        "0.048418, 0.048050, 0.060436, 0.101787, 0.229920, 0.629401, 1.762705", \
                        "0.047971, 0.048096, 0.060743, 0.101074, 0.230490, 0.629009, 1.762353", \
                        "0.044039, 0.047642, 0.060550, 0.101700, 0.230940, 0.629533, 1.762495", \
                        "0.044524, 0.047960, 0.060698, 0.101703, 0.229452, 0.629431, 1.763817", \
                        "0.048432, 0.050938, 0.062479, 0.101547, 0.232631, 0.624894, 1.764201", \
                        "0.051428, 0.052367, 0.063358, 0.103106, 0.232829, 0.625502, 1.764939");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 61.9604480;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 28.4188160;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 54.2200000;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 16.5935840;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 61.9886400;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 28.4470240;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 54.2485120;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 16.5935840;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 40.3088260;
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
            capacitance : 0.0140937;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0122477;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    values("0.0586971, 0.0580651, 0.0576504, 0.0573794, 0.0575925");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    values("0.0377414, 0.0368358, 0.0371525, 0.0415411, 0.0480126");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    values("0.0177944, 0.0174003, 0.0170032, 0.0168766, 0.0168853");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    values("-0.0018268, -0.0023526, -0.0026738, -0.0032377, -0.0034198");
                }
                when : "!D&!Q";
            }
            max_transition : 0.161785;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0159397;
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.161785");
                    values("0.484230, 0.569320");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.161785");
                    values("0.374910, 0.614220");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014025;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015071;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0012450, 0.0012261, 0.0013274, 0.0013071, 0.0013279, 0.0013664, 0.0014542");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0019776, 0.0020199, 0.0019170, 0.0019220, 0.0019421, 0.0020050, 0.0020798");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012978;
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.161785");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.077604, -0.201074, -0.371566", \
                        "-0.123055, -0.253992, -0.421681");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.161785");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.118197, 0.047217, 0.466081", \
                        "-0.169165, -0.021782, 0.421205");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.161785");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.286133, 0.467969, 0.931673", \
                        "0.402631, 0.619700, 1.207066");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.161785");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.152148, 0.037305, -0.109554", \
                        "0.166842, 0.086496, -0.043232");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.0474776, 0.0460075, 0.0415431, 0.0277666, -0.0174051, -0.1659806, -0.6474352", \
                        "0.0477669, 0.0459390, 0.0414641, 0.0277155, -0.0178355, -0.1666366, -0.6474595", \
                        "0.0467986, 0.0455078, 0.0406033, 0.0270355, -0.0179962, -0.1671528, -0.6480843", \
                        "0.0461829, 0.0447855, 0.0401276, 0.0265597, -0.0188176, -0.1677018, -0.6489107", \
                        "0.0463566, 0.0447956, 0.0404170, 0.0264603, -0.0187666, -0.1677661, -0.6489286");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.0800032, 0.0814262, 0.0861302, 0.1014210, 0.1495901, 0.2997926, 0.7809904", \
                        "0.0793926, 0.0807753, 0.0854434, 0.1006811, 0.1486413, 0.2992694, 0.7803536", \
                        "0.0787354, 0.0800958, 0.0847511, 0.0999587, 0.1480429, 0.2985846, 0.7796832", \
                        "0.0783635, 0.0798660, 0.0846782, 0.1001747, 0.1485261, 0.2991862, 0.7804320", \
                        "0.0795213, 0.0812119, 0.0864025, 0.1022698, 0.1508013, 0.3019110, 0.7834176");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.652297;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.319763, 0.323532, 0.334926, 0.363547, 0.429569, 0.603129, 1.141283", \
                        "0.325472, 0.330373, 0.341742, 0.370329, 0.436463, 0.609597, 1.146753", \
                        "0.339558, 0.344296, 0.356146, 0.384719, 0.450765, 0.624045, 1.162552", \
                        "0.369137, 0.373851, 0.385522, 0.414271, 0.480375, 0.654457, 1.191970", \
                        "0.387192, 0.390240, 0.402143, 0.430610, 0.497120, 0.670894, 1.208521");
                }
                cell_rise ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.558788, 0.561543, 0.574200, 0.604296, 0.680269, 0.916806, 1.656474", \
                        "0.534453, 0.537309, 0.549739, 0.579741, 0.656735, 0.892225, 1.631540", \
                        "0.544274, 0.547087, 0.559640, 0.589688, 0.666699, 0.901311, 1.640674", \
                        "0.673563, 0.677924, 0.690627, 0.720951, 0.795249, 1.031130, 1.777714", \
                        "0.822427, 0.825980, 0.839223, 0.870386, 0.945723, 1.188728, 1.944946");
                }
                fall_transition ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.042271, 0.039238, 0.047501, 0.070344, 0.137071, 0.359247, 1.101567", \
                        "0.040744, 0.039680, 0.047064, 0.070299, 0.137489, 0.359594, 1.102288", \
                        "0.040052, 0.040332, 0.047080, 0.070256, 0.137746, 0.359914, 1.103346", \
                        "0.041324, 0.040026, 0.047203, 0.070340, 0.138398, 0.358861, 1.100688", \
                        "0.045092, 0.040027, 0.047413, 0.070549, 0.137688, 0.360234, 1.102535");
                }
                related_pin : "CLK";
                rise_transition ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.161785");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.049382, 0.044697, 0.052772, 0.082044, 0.183720, 0.534307, 1.651202", \
                        "0.048538, 0.043795, 0.052462, 0.081737, 0.184346, 0.534286, 1.650897", \
                        "0.048208, 0.043937, 0.052549, 0.081595, 0.185122, 0.533685, 1.651637", \
                        "0.048025, 0.044918, 0.053748, 0.083007, 0.183271, 0.536702, 1.651022", \
                        "0.050536, 0.047544, 0.055946, 0.084615, 0.185185, 0.534198, 1.652297");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
