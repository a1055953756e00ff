library ("kr_hd__tt_n40C_1v80") {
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
    default_operating_conditions : "tt_n40C_1v80";
    operating_conditions ("tt_n40C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.8000000000;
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
            value : 0.0000038;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041746;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 0.0020892;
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
            capacitance : 0.0024987;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024894;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025079;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0017206, -0.0029430, -0.0064937, -0.0160468, -0.0417746, -0.1105559, -0.2942547", \
                        "-0.0018329, -0.0031109, -0.0065725, -0.0161216, -0.0418263, -0.1105934, -0.2942446", \
                        "-0.0021979, -0.0033528, -0.0068040, -0.0162425, -0.0418847, -0.1106177, -0.2943257", \
                        "-0.0022787, -0.0035497, -0.0069795, -0.0164285, -0.0419645, -0.1106486, -0.2942146", \
                        "-0.0023624, -0.0036724, -0.0072265, -0.0166779, -0.0421766, -0.1107453, -0.2943286", \
                        "-0.0018230, -0.0032861, -0.0070854, -0.0167631, -0.0423251, -0.1108692, -0.2944603", \
                        "0.0002071, -0.0014842, -0.0057981, -0.0161038, -0.0421678, -0.1109596, -0.2944821");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0080194, 0.0097502, 0.0133850, 0.0231913, 0.0491039, 0.1175860, 0.3014305", \
                        "0.0080373, 0.0091927, 0.0131688, 0.0231133, 0.0489771, 0.1177660, 0.3014719", \
                        "0.0078622, 0.0093097, 0.0131510, 0.0229296, 0.0489145, 0.1175122, 0.3014791", \
                        "0.0078115, 0.0093933, 0.0130628, 0.0227719, 0.0487608, 0.1174816, 0.3014035", \
                        "0.0081934, 0.0095132, 0.0132023, 0.0228369, 0.0485937, 0.1173700, 0.3013081", \
                        "0.0093972, 0.0107752, 0.0142351, 0.0233146, 0.0488303, 0.1166986, 0.3012469", \
                        "0.0112967, 0.0126900, 0.0158915, 0.0249927, 0.0501815, 0.1178020, 0.3014197");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 1.826296;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.014645, 0.017679, 0.025334, 0.044847, 0.096851, 0.235852, 0.606052", \
                        "0.019395, 0.022413, 0.030095, 0.050014, 0.102291, 0.240519, 0.610936", \
                        "0.026511, 0.031249, 0.041292, 0.061410, 0.113678, 0.252854, 0.622744", \
                        "0.034530, 0.042961, 0.058377, 0.086776, 0.140385, 0.278682, 0.649536", \
                        "0.044247, 0.056896, 0.081604, 0.125826, 0.200516, 0.342232, 0.710442", \
                        "0.045655, 0.065282, 0.104708, 0.175055, 0.292811, 0.481897, 0.852606", \
                        "0.015423, 0.050268, 0.111315, 0.223692, 0.407425, 0.709634, 1.190764");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.023973, 0.030178, 0.045597, 0.086729, 0.195664, 0.481817, 1.240861", \
                        "0.028630, 0.034795, 0.050803, 0.091788, 0.200522, 0.486510, 1.246452", \
                        "0.040936, 0.047452, 0.062943, 0.104278, 0.212657, 0.499936, 1.259929", \
                        "0.060021, 0.071538, 0.092043, 0.133497, 0.240940, 0.527751, 1.290198", \
                        "0.091048, 0.107659, 0.140737, 0.200315, 0.310940, 0.598690, 1.359084", \
                        "0.132581, 0.162458, 0.213008, 0.308627, 0.467265, 0.758024, 1.518383", \
                        "0.219090, 0.250288, 0.323881, 0.471881, 0.725006, 1.125135, 1.890146");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.009340, 0.012851, 0.022547, 0.048284, 0.116950, 0.301456, 0.793261", \
                        "0.010750, 0.013825, 0.022485, 0.048260, 0.117140, 0.301427, 0.792679", \
                        "0.018069, 0.020888, 0.026487, 0.049427, 0.117203, 0.301672, 0.793148", \
                        "0.031775, 0.033632, 0.041854, 0.060990, 0.121375, 0.300919, 0.793988", \
                        "0.051283, 0.054270, 0.068311, 0.095961, 0.150124, 0.305686, 0.792973", \
                        "0.090111, 0.094747, 0.115218, 0.154869, 0.229095, 0.372031, 0.804372", \
                        "0.168845, 0.170779, 0.199678, 0.263603, 0.374618, 0.561980, 0.918161");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.021485, 0.029973, 0.050560, 0.110303, 0.270728, 0.695858, 1.814474", \
                        "0.021205, 0.029665, 0.052053, 0.111162, 0.270378, 0.693615, 1.814548", \
                        "0.026694, 0.032984, 0.051952, 0.111409, 0.270574, 0.696101, 1.812820", \
                        "0.050246, 0.049430, 0.065151, 0.114279, 0.271624, 0.691264, 1.813489", \
                        "0.081543, 0.080501, 0.102581, 0.143873, 0.277126, 0.697364, 1.813843", \
                        "0.132496, 0.136386, 0.169721, 0.229393, 0.346190, 0.704387, 1.812542", \
                        "0.243598, 0.229571, 0.284345, 0.384188, 0.553879, 0.848690, 1.826296");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 0.0083522;
            when : "!A";
        }
        leakage_power () {
            value : 0.0028167;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 0.0055845;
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
            capacitance : 0.0020619;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020619;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020618;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0163185, 0.0148992, 0.0106067, -0.0024490, -0.0415486, -0.1565703, -0.4937144", \
                        "0.0163499, 0.0147143, 0.0103928, -0.0026204, -0.0416931, -0.1566387, -0.4937215", \
                        "0.0160815, 0.0146377, 0.0102587, -0.0027321, -0.0418211, -0.1568240, -0.4938994", \
                        "0.0157580, 0.0144880, 0.0100791, -0.0030408, -0.0419325, -0.1568576, -0.4937723", \
                        "0.0160997, 0.0142485, 0.0098537, -0.0030908, -0.0420659, -0.1567395, -0.4938025", \
                        "0.0164822, 0.0155405, 0.0104691, -0.0030342, -0.0416212, -0.1565528, -0.4934110", \
                        "0.0178994, 0.0163605, 0.0109126, -0.0018727, -0.0410686, -0.1559756, -0.4928665");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0142528, 0.0162244, 0.0207356, 0.0344144, 0.0738974, 0.1887844, 0.5256409", \
                        "0.0140466, 0.0159339, 0.0205639, 0.0343199, 0.0738078, 0.1886980, 0.5256121", \
                        "0.0138363, 0.0157215, 0.0203522, 0.0340841, 0.0736692, 0.1885990, 0.5255329", \
                        "0.0141395, 0.0157917, 0.0203637, 0.0339056, 0.0734566, 0.1884676, 0.5254141", \
                        "0.0137397, 0.0152714, 0.0198779, 0.0334808, 0.0732154, 0.1882534, 0.5252179", \
                        "0.0145694, 0.0155925, 0.0201283, 0.0335886, 0.0730871, 0.1883542, 0.5252593", \
                        "0.0152496, 0.0162773, 0.0206334, 0.0341338, 0.0733661, 0.1882606, 0.5254501");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.659224;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.097013, 0.101031, 0.110971, 0.132339, 0.179579, 0.299837, 0.643187", \
                        "0.101240, 0.105713, 0.115650, 0.137119, 0.184725, 0.304622, 0.647660", \
                        "0.112878, 0.118295, 0.128030, 0.149550, 0.197083, 0.316839, 0.660402", \
                        "0.145001, 0.148993, 0.157894, 0.180287, 0.227555, 0.347899, 0.691738", \
                        "0.210765, 0.216348, 0.227087, 0.249402, 0.297293, 0.417231, 0.760597", \
                        "0.316066, 0.323316, 0.338281, 0.365143, 0.417722, 0.539890, 0.884726", \
                        "0.482534, 0.485408, 0.502205, 0.541287, 0.606646, 0.736217, 1.081341");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.068199, 0.072100, 0.083729, 0.114221, 0.200072, 0.452319, 1.175300", \
                        "0.072643, 0.076768, 0.088356, 0.118884, 0.204234, 0.454177, 1.179803", \
                        "0.084270, 0.088410, 0.100029, 0.130450, 0.217043, 0.466135, 1.191529", \
                        "0.109833, 0.113996, 0.125574, 0.155971, 0.242168, 0.490891, 1.218057", \
                        "0.152817, 0.156938, 0.169667, 0.200326, 0.286078, 0.535375, 1.262561", \
                        "0.204135, 0.211804, 0.227280, 0.260345, 0.346004, 0.594289, 1.321407", \
                        "0.263390, 0.271877, 0.292674, 0.333570, 0.420254, 0.668875, 1.394458");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.024050, 0.024812, 0.032113, 0.050328, 0.101015, 0.252913, 0.713507", \
                        "0.023517, 0.025255, 0.032222, 0.050270, 0.100507, 0.252400, 0.715293", \
                        "0.023112, 0.024817, 0.032060, 0.050238, 0.100954, 0.252261, 0.713588", \
                        "0.023350, 0.024836, 0.032151, 0.050424, 0.100654, 0.253071, 0.713940", \
                        "0.031491, 0.030626, 0.035578, 0.052925, 0.101630, 0.252816, 0.715214", \
                        "0.043163, 0.044536, 0.049327, 0.066444, 0.113209, 0.257492, 0.713581", \
                        "0.092186, 0.065709, 0.073141, 0.092324, 0.136193, 0.269972, 0.716679");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.023955, 0.026634, 0.039645, 0.081341, 0.209199, 0.577566, 1.655501", \
                        "0.023713, 0.026689, 0.039765, 0.081468, 0.208857, 0.580426, 1.658388", \
                        "0.023473, 0.026689, 0.039889, 0.081681, 0.209337, 0.580926, 1.658297", \
                        "0.023945, 0.027434, 0.040691, 0.081314, 0.209317, 0.577357, 1.659224", \
                        "0.037857, 0.033628, 0.045284, 0.083166, 0.208043, 0.576218, 1.659205", \
                        "0.044833, 0.044913, 0.055194, 0.089997, 0.208430, 0.580209, 1.657182", \
                        "0.068182, 0.065351, 0.076931, 0.107035, 0.214960, 0.584401, 1.655062");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 0.0209772;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.0085940;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.0260749;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.0184819;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 0.0209964;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.0086132;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 0.0261132;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.0185011;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 0.0185440;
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
            capacitance : 0.0090858;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0089562;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    values("0.1005073, 0.1004225, 0.1005273, 0.1001968, 0.1015684, 0.1107941, 0.1145011");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    values("0.0426344, 0.0466960, 0.0507449, 0.0551443, 0.0600586, 0.0674050, 0.0623515");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    values("0.0315367, 0.0312311, 0.0308893, 0.0306218, 0.0305201, 0.0291442, 0.0297182");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    values("0.0086367, 0.0079317, 0.0076395, 0.0073389, 0.0071647, 0.0073392, 0.0071676");
                }
                when : "!D&!Q";
            }
            max_transition : 0.783439;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0092154;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    values("0.423714, 0.920228, 1.306732");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    values("0.162126, 0.834333, 1.306732");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0013542;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015377;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0013267, 0.0013978, 0.0014913, 0.0014691, 0.0014921, 0.0014762, 0.0014696");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0045173, 0.0046155, 0.0044542, 0.0044693, 0.0044405, 0.0044584, 0.0044579");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0011706;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.023014, -0.117578, -0.252995", \
                        "-0.121973, -0.195833, -0.261784", \
                        "-0.163806, -0.234789, -0.298265");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.035612, 0.220801, 0.768245", \
                        "-0.064844, 0.139583, 0.773633", \
                        "-0.049487, 0.152297, 0.926912");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.113867, 0.331592, 0.887451", \
                        "0.235889, 0.448828, 1.052734", \
                        "0.274202, 0.510372, 1.039367");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.783439");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.101107, -0.003369, -0.137695", \
                        "0.211963, 0.136198, 0.069922", \
                        "0.239955, 0.170789, 0.099698");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0534285, 0.0514134, 0.0472893, 0.0350592, -0.0027953, -0.1137487, -0.4361515", \
                        "0.0530789, 0.0514174, 0.0472110, 0.0349772, -0.0031848, -0.1140550, -0.4359690", \
                        "0.0526477, 0.0512323, 0.0467792, 0.0342613, -0.0034759, -0.1140863, -0.4360718", \
                        "0.0530419, 0.0516004, 0.0471234, 0.0346838, -0.0031603, -0.1138874, -0.4358756", \
                        "0.0548352, 0.0535804, 0.0490341, 0.0363774, -0.0012883, -0.1119515, -0.4339582", \
                        "0.0603437, 0.0589788, 0.0546297, 0.0418551, 0.0042053, -0.1063525, -0.4284392", \
                        "0.0622834, 0.0606638, 0.0564083, 0.0438108, 0.0060042, -0.1045620, -0.4265539");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0984566, 0.1000564, 0.1046704, 0.1179064, 0.1561632, 0.2661287, 0.5880652", \
                        "0.0981796, 0.0994916, 0.1043810, 0.1176895, 0.1554630, 0.2654429, 0.5877250", \
                        "0.0973507, 0.0989240, 0.1035026, 0.1169218, 0.1548186, 0.2653079, 0.5870878", \
                        "0.0973244, 0.0986508, 0.1035764, 0.1165663, 0.1550814, 0.2652377, 0.5869636", \
                        "0.1010905, 0.1021765, 0.1069410, 0.1201640, 0.1590738, 0.2688395, 0.5908678", \
                        "0.1322314, 0.1317211, 0.1384071, 0.1516569, 0.1874328, 0.2975243, 0.6224380", \
                        "0.1417869, 0.1477741, 0.1478748, 0.1611656, 0.1993848, 0.3106319, 0.6314650");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.546487;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.185482, 0.189955, 0.201017, 0.224777, 0.274770, 0.393323, 0.721792", \
                        "0.190969, 0.195658, 0.206785, 0.230557, 0.280493, 0.399070, 0.729241", \
                        "0.203148, 0.207175, 0.218673, 0.242603, 0.292417, 0.410934, 0.740639", \
                        "0.228182, 0.232995, 0.243769, 0.267647, 0.317421, 0.436141, 0.766078", \
                        "0.282377, 0.286961, 0.297501, 0.321472, 0.371484, 0.490011, 0.819799", \
                        "0.380937, 0.385875, 0.397123, 0.420981, 0.471357, 0.589883, 0.919932", \
                        "0.413425, 0.417644, 0.428987, 0.452890, 0.503284, 0.621916, 0.950667");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.317621, 0.322129, 0.333450, 0.362318, 0.443062, 0.675564, 1.346015", \
                        "0.322242, 0.326911, 0.338157, 0.367122, 0.447738, 0.678933, 1.351797", \
                        "0.332647, 0.337360, 0.348388, 0.377464, 0.458040, 0.690424, 1.361914", \
                        "0.356721, 0.360771, 0.372060, 0.401449, 0.481308, 0.712236, 1.386053", \
                        "0.424322, 0.426772, 0.437648, 0.467049, 0.553632, 0.782434, 1.454334", \
                        "0.771003, 0.754433, 0.787025, 0.816050, 0.868831, 1.101886, 1.804677", \
                        "0.926851, 1.048229, 0.942999, 0.971895, 1.052579, 1.297599, 1.950685");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.028316, 0.030351, 0.037146, 0.055800, 0.105262, 0.249302, 0.689790", \
                        "0.029287, 0.030390, 0.037266, 0.055775, 0.105270, 0.248698, 0.690128", \
                        "0.028235, 0.031222, 0.037522, 0.055736, 0.104811, 0.249156, 0.689893", \
                        "0.028952, 0.030066, 0.037286, 0.056206, 0.104733, 0.248913, 0.689491", \
                        "0.026879, 0.030118, 0.037252, 0.056229, 0.105337, 0.249092, 0.689635", \
                        "0.029984, 0.031400, 0.037882, 0.056362, 0.105468, 0.249628, 0.692077", \
                        "0.031072, 0.031110, 0.037922, 0.056497, 0.105455, 0.248515, 0.690671");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.783439");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.029395, 0.031803, 0.043744, 0.081399, 0.199815, 0.548846, 1.546487", \
                        "0.028920, 0.031846, 0.043754, 0.080970, 0.199809, 0.548848, 1.544386", \
                        "0.029408, 0.031854, 0.043471, 0.080853, 0.198928, 0.549152, 1.545431", \
                        "0.028991, 0.032527, 0.043497, 0.080958, 0.199614, 0.546193, 1.545435", \
                        "0.029836, 0.032537, 0.044094, 0.081275, 0.197930, 0.548932, 1.542226", \
                        "0.029499, 0.032340, 0.043763, 0.081647, 0.199287, 0.550591, 1.543909", \
                        "0.029326, 0.032450, 0.043890, 0.081272, 0.199747, 0.550786, 1.544730");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 0.0357998;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.0150577;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.0385624;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.0128816;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 0.0357902;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.0150921;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 0.0385944;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.0128832;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 0.0255827;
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
            capacitance : 0.0140886;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0122867;
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    values("0.0996800, 0.0997240, 0.0995272, 0.0998048, 0.0997596");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    values("0.0310880, 0.0321660, 0.0368806, 0.0447473, 0.0517813");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    values("0.0209750, 0.0205726, 0.0202271, 0.0199589, 0.0198711");
                }
                rise_power ("power_inputs_5") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    values("-0.0011287, -0.0023453, -0.0030437, -0.0037219, -0.0040628");
                }
                when : "!D&!Q";
            }
            max_transition : 0.147448;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0158905;
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.147448");
                    values("0.511560, 0.609846");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.147448");
                    values("0.212882, 0.613751");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0013113;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013356;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0016602, 0.0016469, 0.0015160, 0.0015685, 0.0015798, 0.0015684, 0.0015637");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0020094, 0.0019352, 0.0018104, 0.0019268, 0.0019234, 0.0019992, 0.0019301");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012871;
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.147448");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.037012, -0.100000, -0.176497", \
                        "-0.069154, -0.133894, -0.197166");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.147448");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.053809, 0.130713, 0.542578", \
                        "-0.087012, 0.079152, 0.596356");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.147448");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.139388, 0.310059, 0.762826", \
                        "0.192725, 0.443315, 1.048779");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.147448");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.085156, 0.030127, -0.041211", \
                        "0.109062, 0.066569, 0.013269");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.0592567, 0.0576128, 0.0520079, 0.0346042, -0.0233959, -0.2123914, -0.8223629", \
                        "0.0586282, 0.0572232, 0.0514026, 0.0342606, -0.0239686, -0.2133758, -0.8224889", \
                        "0.0578605, 0.0561528, 0.0505463, 0.0330412, -0.0249156, -0.2143357, -0.8235835", \
                        "0.0576506, 0.0559737, 0.0503368, 0.0330454, -0.0250360, -0.2144083, -0.8238618", \
                        "0.0574954, 0.0561130, 0.0503877, 0.0330027, -0.0250263, -0.2143910, -0.8236566");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.1053200, 0.1073678, 0.1132644, 0.1318987, 0.1920076, 0.3819955, 0.9907884", \
                        "0.1044817, 0.1063593, 0.1127369, 0.1307600, 0.1909600, 0.3810955, 0.9899424", \
                        "0.1051871, 0.1071403, 0.1131626, 0.1315787, 0.1913884, 0.3818569, 0.9909504", \
                        "0.1228185, 0.1245346, 0.1304255, 0.1492026, 0.2095396, 0.4001089, 1.0094904", \
                        "0.1277953, 0.1295337, 0.1359383, 0.1551828, 0.2146444, 0.4052605, 1.0141884");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.455159;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.199454, 0.202869, 0.211245, 0.230314, 0.272694, 0.380690, 0.709364", \
                        "0.205397, 0.208549, 0.216806, 0.235993, 0.278386, 0.386564, 0.715270", \
                        "0.217560, 0.220970, 0.228960, 0.248173, 0.291050, 0.398694, 0.727523", \
                        "0.244351, 0.247863, 0.255848, 0.275366, 0.317933, 0.426295, 0.755003", \
                        "0.253097, 0.256819, 0.264594, 0.283967, 0.327002, 0.435338, 0.764199");
                }
                cell_rise ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.337300, 0.340366, 0.348712, 0.370758, 0.436913, 0.644292, 1.308739", \
                        "0.336060, 0.339107, 0.347522, 0.369492, 0.435490, 0.643836, 1.307434", \
                        "0.380233, 0.380639, 0.388798, 0.415074, 0.476968, 0.687226, 1.351920", \
                        "0.688563, 0.689629, 0.695571, 0.716015, 0.788163, 1.001225, 1.671518", \
                        "0.820940, 0.817574, 0.832553, 0.858956, 0.913850, 1.136258, 1.794894");
                }
                fall_transition ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.027628, 0.027059, 0.032007, 0.045857, 0.086625, 0.218359, 0.661263", \
                        "0.027988, 0.027330, 0.032220, 0.046014, 0.086890, 0.218684, 0.659916", \
                        "0.027776, 0.027490, 0.032115, 0.046252, 0.086571, 0.218514, 0.661842", \
                        "0.026968, 0.027609, 0.032034, 0.046278, 0.087040, 0.218518, 0.661052", \
                        "0.027243, 0.027090, 0.032192, 0.046414, 0.087087, 0.219105, 0.660208");
                }
                related_pin : "CLK";
                rise_transition ("del_1_5_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.147448");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.028850, 0.027801, 0.035067, 0.061690, 0.156564, 0.466341, 1.453419", \
                        "0.028875, 0.027769, 0.035000, 0.061695, 0.156554, 0.467765, 1.453933", \
                        "0.028047, 0.028193, 0.035561, 0.061710, 0.156641, 0.470190, 1.455030", \
                        "0.026443, 0.028319, 0.035598, 0.061802, 0.154994, 0.470006, 1.455159", \
                        "0.026998, 0.028023, 0.035183, 0.061704, 0.155893, 0.470361, 1.452449");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
