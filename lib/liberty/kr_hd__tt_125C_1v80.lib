library ("kr_hd__tt_125C_1v80") {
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
    default_operating_conditions : "tt_125C_1v80";
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8000000000;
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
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
    nom_temperature : 125.0000000000;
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
            value : 0.0604847;
            when : "!A";
        }
        leakage_power () {
            value : 51.7008600;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 25.8806724;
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
            capacitance : 0.0026090;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025778;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026402;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0015645, -0.0029216, -0.0064521, -0.0159809, -0.0416770, -0.1103127, -0.2937754", \
                        "-0.0019348, -0.0031767, -0.0065886, -0.0160976, -0.0417067, -0.1103569, -0.2937836", \
                        "-0.0020817, -0.0032525, -0.0067727, -0.0162163, -0.0417710, -0.1103894, -0.2938125", \
                        "-0.0016507, -0.0030028, -0.0066937, -0.0162595, -0.0417740, -0.1104038, -0.2938209", \
                        "0.0005397, -0.0011020, -0.0053570, -0.0155010, -0.0415131, -0.1102596, -0.2937040", \
                        "0.0066294, 0.0048154, -0.0003887, -0.0118821, -0.0392438, -0.1090279, -0.2932118", \
                        "0.0208156, 0.0189278, 0.0133612, -0.0000081, -0.0309329, -0.1044484, -0.2907451");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0084644, 0.0101562, 0.0138852, 0.0237718, 0.0495749, 0.1175266, 0.3019489", \
                        "0.0085197, 0.0097785, 0.0137254, 0.0236346, 0.0494829, 0.1182736, 0.3019723", \
                        "0.0087149, 0.0100994, 0.0136978, 0.0235709, 0.0494293, 0.1176706, 0.3019147", \
                        "0.0095070, 0.0108738, 0.0142709, 0.0238107, 0.0495254, 0.1175554, 0.3019129", \
                        "0.0119816, 0.0131360, 0.0162661, 0.0252879, 0.0503397, 0.1179370, 0.3020677", \
                        "0.0183573, 0.0193233, 0.0217712, 0.0299913, 0.0538830, 0.1201096, 0.3030325", \
                        "0.0322443, 0.0331483, 0.0353507, 0.0424727, 0.0646058, 0.1286560, 0.3076783");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 1.665069;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.017614, 0.021319, 0.030720, 0.055099, 0.119331, 0.291585, 0.748170", \
                        "0.021659, 0.025363, 0.034914, 0.059542, 0.123667, 0.295246, 0.752673", \
                        "0.029090, 0.034067, 0.045278, 0.069854, 0.134183, 0.305430, 0.762403", \
                        "0.038348, 0.045668, 0.062596, 0.094188, 0.158425, 0.329602, 0.786692", \
                        "0.050631, 0.060862, 0.085639, 0.132482, 0.215995, 0.388017, 0.843691", \
                        "0.064943, 0.082079, 0.115254, 0.182715, 0.307066, 0.521844, 0.974737", \
                        "0.074962, 0.101701, 0.153436, 0.250984, 0.428389, 0.744841, 1.288931");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.020863, 0.026073, 0.039311, 0.073588, 0.164938, 0.404054, 1.042892", \
                        "0.024464, 0.029428, 0.042680, 0.076889, 0.167701, 0.408567, 1.047393", \
                        "0.032582, 0.038650, 0.052215, 0.086316, 0.176512, 0.419661, 1.057003", \
                        "0.040203, 0.049599, 0.070254, 0.109341, 0.199515, 0.438746, 1.078550", \
                        "0.050261, 0.063377, 0.091879, 0.148759, 0.252858, 0.492844, 1.130115", \
                        "0.067966, 0.079633, 0.118260, 0.197162, 0.348473, 0.616210, 1.249398", \
                        "0.072962, 0.094931, 0.149885, 0.256703, 0.464910, 0.852602, 1.535441");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.012285, 0.016764, 0.028889, 0.061669, 0.150061, 0.386323, 1.016994", \
                        "0.012939, 0.016558, 0.028752, 0.062028, 0.149961, 0.386112, 1.011934", \
                        "0.021564, 0.023513, 0.032278, 0.061855, 0.149732, 0.385845, 1.016307", \
                        "0.034317, 0.037374, 0.048127, 0.073028, 0.151455, 0.385910, 1.013855", \
                        "0.058827, 0.062635, 0.076878, 0.110053, 0.177558, 0.389150, 1.018205", \
                        "0.105998, 0.111514, 0.130589, 0.174573, 0.260107, 0.440532, 1.016382", \
                        "0.229081, 0.209646, 0.235656, 0.299485, 0.415797, 0.634672, 1.115868");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.019545, 0.026555, 0.046024, 0.098012, 0.239392, 0.612395, 1.594275", \
                        "0.020765, 0.026625, 0.045555, 0.099143, 0.239194, 0.614532, 1.594387", \
                        "0.030381, 0.033536, 0.049440, 0.098679, 0.239859, 0.613425, 1.591603", \
                        "0.046967, 0.051914, 0.067810, 0.107628, 0.236769, 0.614075, 1.594379", \
                        "0.074701, 0.076282, 0.100888, 0.148573, 0.264978, 0.612394, 1.591425", \
                        "0.152165, 0.122657, 0.153236, 0.220448, 0.350654, 0.655754, 1.594796", \
                        "0.236210, 0.214323, 0.250200, 0.338124, 0.522827, 0.855161, 1.665069");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 103.4118900;
            when : "!A";
        }
        leakage_power () {
            value : 22.6956060;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 63.0537480;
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
            capacitance : 0.0021460;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021272;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021649;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0184034, 0.0166267, 0.0119574, -0.0013206, -0.0404539, -0.1553008, -0.4920469", \
                        "0.0181611, 0.0164249, 0.0117855, -0.0015375, -0.0405903, -0.1554520, -0.4919704", \
                        "0.0179768, 0.0163893, 0.0117023, -0.0015928, -0.0406375, -0.1554790, -0.4921681", \
                        "0.0190318, 0.0169192, 0.0119239, -0.0014000, -0.0404018, -0.1551811, -0.4917006", \
                        "0.0206714, 0.0191697, 0.0136362, -0.0000588, -0.0393325, -0.1542173, -0.4906984", \
                        "0.0259119, 0.0236731, 0.0180716, 0.0035966, -0.0360428, -0.1509673, -0.4875660", \
                        "0.0369902, 0.0347334, 0.0283093, 0.0127347, -0.0278261, -0.1437487, -0.4807368");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0153579, 0.0171505, 0.0218376, 0.0353965, 0.0749571, 0.1898554, 0.5267965", \
                        "0.0152657, 0.0168331, 0.0216657, 0.0352928, 0.0748556, 0.1897420, 0.5266957", \
                        "0.0154415, 0.0166546, 0.0213744, 0.0350876, 0.0747127, 0.1896124, 0.5265589", \
                        "0.0160376, 0.0176028, 0.0220471, 0.0353632, 0.0747884, 0.1897798, 0.5267281", \
                        "0.0184943, 0.0190491, 0.0231330, 0.0362645, 0.0755084, 0.1903720, 0.5271799", \
                        "0.0225423, 0.0244846, 0.0276613, 0.0401640, 0.0786134, 0.1930738, 0.5297017", \
                        "0.0342374, 0.0350967, 0.0378405, 0.0493946, 0.0863887, 0.1992622, 0.5351521");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.467111;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.087682, 0.092318, 0.103304, 0.127743, 0.183688, 0.330564, 0.753852", \
                        "0.091273, 0.096228, 0.106852, 0.131476, 0.187387, 0.333481, 0.756781", \
                        "0.100911, 0.105519, 0.116413, 0.140911, 0.197065, 0.343266, 0.766373", \
                        "0.124905, 0.129405, 0.139896, 0.164316, 0.220167, 0.366764, 0.790045", \
                        "0.166014, 0.170477, 0.181173, 0.207455, 0.266198, 0.413085, 0.835432", \
                        "0.215999, 0.221190, 0.235377, 0.263933, 0.327436, 0.476348, 0.898578", \
                        "0.284280, 0.290091, 0.305993, 0.339794, 0.407515, 0.562438, 0.983464");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.071405, 0.075941, 0.087085, 0.114372, 0.187180, 0.398039, 1.008313", \
                        "0.075504, 0.080016, 0.091112, 0.118412, 0.191254, 0.401615, 1.012532", \
                        "0.085778, 0.090247, 0.101290, 0.128494, 0.200912, 0.411699, 1.022443", \
                        "0.108135, 0.112889, 0.124149, 0.151071, 0.223765, 0.433034, 1.044370", \
                        "0.146955, 0.150151, 0.162679, 0.191174, 0.263608, 0.473956, 1.084850", \
                        "0.193779, 0.198691, 0.213716, 0.246132, 0.320301, 0.528002, 1.137969", \
                        "0.254613, 0.261534, 0.279286, 0.318969, 0.399306, 0.608231, 1.216205");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.026784, 0.027577, 0.036107, 0.059021, 0.122976, 0.320072, 0.912297", \
                        "0.027051, 0.028271, 0.035557, 0.058792, 0.123114, 0.319950, 0.911994", \
                        "0.026073, 0.028107, 0.035797, 0.059160, 0.123163, 0.319865, 0.912128", \
                        "0.025577, 0.027497, 0.036184, 0.059216, 0.123384, 0.319994, 0.912109", \
                        "0.036146, 0.034396, 0.042737, 0.065111, 0.126571, 0.320960, 0.912183", \
                        "0.049679, 0.046588, 0.054111, 0.076383, 0.137303, 0.325745, 0.912631", \
                        "0.074204, 0.063958, 0.071870, 0.093837, 0.154333, 0.334495, 0.916796");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.025824, 0.029603, 0.040854, 0.075718, 0.186361, 0.511654, 1.465359", \
                        "0.027570, 0.030135, 0.041117, 0.075868, 0.186065, 0.510237, 1.464767", \
                        "0.025895, 0.030415, 0.041215, 0.075692, 0.188686, 0.511249, 1.461942", \
                        "0.028965, 0.030836, 0.041988, 0.076840, 0.184371, 0.517762, 1.464099", \
                        "0.044781, 0.038861, 0.048822, 0.080569, 0.188551, 0.518072, 1.462285", \
                        "0.050346, 0.049190, 0.061077, 0.091457, 0.191283, 0.515141, 1.465299", \
                        "0.081063, 0.064553, 0.079232, 0.112769, 0.205169, 0.519037, 1.467111");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 165.4178940;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 62.1743220;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 165.6258120;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 80.7729840;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 165.4861680;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 62.2425060;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 165.7056240;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 80.7729840;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 118.5247868;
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
            capacitance : 0.0093799;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0091738;
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    values("0.0765023, 0.0764039, 0.0764379, 0.0771046, 0.0796637, 0.0900266");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    values("0.0551903, 0.0547126, 0.0542279, 0.0554492, 0.0610324, 0.0814489");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    values("0.0334085, 0.0330858, 0.0327319, 0.0329017, 0.0336107, 0.0345487");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    values("0.0082989, 0.0081378, 0.0079873, 0.0079840, 0.0088640, 0.0114193");
                }
                when : "!D&!Q";
            }
            max_transition : 0.650743;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0095861;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    values("0.246068, 0.834333, 1.085572");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    values("0.154317, 0.834333, 1.085572");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014870;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015267;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0016273, 0.0015841, 0.0016847, 0.0016937, 0.0017459, 0.0018475, 0.0020786");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0043809, 0.0043363, 0.0044122, 0.0043775, 0.0044296, 0.0045091, 0.0047687");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014474;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.028613, -0.108789, -0.207096", \
                        "-0.115381, -0.165885, -0.197070", \
                        "-0.136639, -0.184244, -0.211958");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.039811, 0.222998, 0.806494", \
                        "-0.058252, 0.157552, 0.787500", \
                        "0.586375, 0.548028, 1.243498");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.123437, 0.365088, 0.955794", \
                        "0.245459, 0.496680, 1.129818", \
                        "0.281776, 0.571029, 1.329062");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.650743");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.107487, 0.022949, -0.069352", \
                        "0.202393, 0.142578, 0.113281", \
                        "0.215828, 0.162210, 0.129117");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0591727, 0.0570267, 0.0520179, 0.0393326, 0.0017322, -0.1093754, -0.4303787", \
                        "0.0587135, 0.0566284, 0.0518127, 0.0393834, 0.0010446, -0.1096105, -0.4310397", \
                        "0.0584924, 0.0566449, 0.0518550, 0.0386833, 0.0008682, -0.1097033, -0.4310199", \
                        "0.0592261, 0.0575057, 0.0525432, 0.0395488, 0.0016464, -0.1087268, -0.4302202", \
                        "0.0628841, 0.0606991, 0.0564160, 0.0432012, 0.0051755, -0.1052991, -0.4268914", \
                        "0.0717079, 0.0700020, 0.0651039, 0.0519751, 0.0140705, -0.0963941, -0.4176814");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0954788, 0.0969433, 0.1013568, 0.1144696, 0.1526118, 0.2628635, 0.5847298", \
                        "0.0948463, 0.0962849, 0.1007668, 0.1138618, 0.1519584, 0.2624153, 0.5843734", \
                        "0.0943112, 0.0958293, 0.1002999, 0.1134125, 0.1515300, 0.2621147, 0.5839486", \
                        "0.0950258, 0.0965408, 0.1009727, 0.1140603, 0.1521654, 0.2628221, 0.5846236", \
                        "0.1001156, 0.1016510, 0.1060156, 0.1189407, 0.1571442, 0.2676137, 0.5893540", \
                        "0.1564445, 0.1560746, 0.1595625, 0.1727720, 0.2110722, 0.3431219, 0.6556444");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.367431;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.201697, 0.206071, 0.217578, 0.244304, 0.302950, 0.446749, 0.853340", \
                        "0.207022, 0.211246, 0.223156, 0.249754, 0.308490, 0.452006, 0.858909", \
                        "0.217763, 0.221496, 0.233571, 0.260225, 0.319102, 0.462975, 0.869360", \
                        "0.238770, 0.243967, 0.255920, 0.282402, 0.341103, 0.484810, 0.891150", \
                        "0.287783, 0.292648, 0.304034, 0.330759, 0.389494, 0.533777, 0.938608", \
                        "0.376668, 0.382027, 0.393989, 0.421269, 0.480120, 0.624359, 1.030008");
                }
                cell_rise ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.292766, 0.297493, 0.309052, 0.336222, 0.404759, 0.601277, 1.165425", \
                        "0.297141, 0.301452, 0.312922, 0.339891, 0.408843, 0.604924, 1.170507", \
                        "0.305177, 0.309984, 0.321645, 0.348795, 0.417736, 0.613772, 1.178524", \
                        "0.326209, 0.330901, 0.342692, 0.369719, 0.438188, 0.634951, 1.198927", \
                        "0.382287, 0.387031, 0.398686, 0.425729, 0.494607, 0.693570, 1.256875", \
                        "0.964727, 0.951534, 0.952383, 0.982283, 1.052776, 1.485525, 1.951075");
                }
                fall_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.033085, 0.033598, 0.043000, 0.066245, 0.127842, 0.314884, 0.881140", \
                        "0.032483, 0.034420, 0.042257, 0.066209, 0.128240, 0.314720, 0.881348", \
                        "0.032756, 0.034380, 0.042562, 0.065426, 0.127708, 0.314438, 0.881358", \
                        "0.032922, 0.034659, 0.042665, 0.066089, 0.128235, 0.314292, 0.881818", \
                        "0.031112, 0.034491, 0.042500, 0.066073, 0.128197, 0.313713, 0.879486", \
                        "0.036221, 0.035353, 0.043766, 0.066968, 0.128686, 0.314648, 0.882494");
                }
                related_pin : "CLK";
                rise_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.036204, 0.037425, 0.047277, 0.078580, 0.179866, 0.480389, 1.364380", \
                        "0.036882, 0.037358, 0.047217, 0.078928, 0.179340, 0.478975, 1.364911", \
                        "0.035573, 0.036705, 0.047167, 0.079066, 0.179494, 0.480784, 1.364245", \
                        "0.037590, 0.037660, 0.047122, 0.079244, 0.180593, 0.479713, 1.364482", \
                        "0.037508, 0.037542, 0.048085, 0.079717, 0.181319, 0.482735, 1.365378", \
                        "0.041401, 0.039916, 0.050207, 0.081360, 0.181764, 0.481803, 1.367431");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 374.4667800;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 167.9942340;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 328.0113000;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 93.2625360;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 374.5355400;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 168.0627240;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 328.0818600;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 93.2625360;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 240.9596887;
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
            capacitance : 0.0145591;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0126563;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0742921, 0.0741485, 0.0738833, 0.0745391, 0.0776727, 0.0893840, 0.1196323");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0514705, 0.0494107, 0.0480145, 0.0488696, 0.0529061, 0.0612916, 0.0739730");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0230584, 0.0226300, 0.0224284, 0.0226633, 0.0234034, 0.0244701, 0.0266652");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("-0.0020759, -0.0031004, -0.0036251, -0.0044423, -0.0048617, -0.0042738, -0.0020634");
                }
                when : "!D&!Q";
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0164619;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.324154, 0.834333, 2.501000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.167982, 0.834333, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0013260;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014167;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0020478, 0.0020579, 0.0019588, 0.0020623, 0.0021485, 0.0023922, 0.0029108");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0027534, 0.0028774, 0.0028082, 0.0027236, 0.0028149, 0.0031320, 0.0035659");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012354;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.045410, -0.091211, -0.119124", \
                        "-0.091211, -0.123958, -0.067643", \
                        "-0.130599, -0.178581, -0.093750");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.066406, 0.102148, 0.504329", \
                        "-0.135156, -0.049089, 0.205078", \
                        "-0.100000, 0.020182, 0.481250");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.137793, 0.322021, 0.750765", \
                        "0.305273, 0.474349, 0.879297", \
                        "0.364827, 0.551693, 1.089453");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.200000, 0.152148, 0.131657", \
                        "0.259814, 0.203190, 0.262630", \
                        "0.429150, 0.363802, 0.432031");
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
                    values("0.0680166, 0.0657079, 0.0588812, 0.0399885, -0.0186619, -0.2069771, -0.8154117", \
                        "0.0670225, 0.0653450, 0.0582883, 0.0396581, -0.0184115, -0.2078618, -0.8157920", \
                        "0.0667566, 0.0645746, 0.0578601, 0.0390228, -0.0196564, -0.2084355, -0.8163315", \
                        "0.0667769, 0.0648081, 0.0578450, 0.0387571, -0.0195703, -0.2084531, -0.8166208", \
                        "0.0685890, 0.0664914, 0.0598885, 0.0408311, -0.0177867, -0.2067046, -0.8147727", \
                        "0.0773215, 0.0748605, 0.0680114, 0.0489981, -0.0098093, -0.1988640, -0.8069807", \
                        "0.0956696, 0.0930724, 0.0859842, 0.0665963, 0.0075128, -0.1815379, -0.7896001");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.1047296, 0.1062484, 0.1117274, 0.1300094, 0.1895974, 0.3791857, 0.9882144", \
                        "0.1037898, 0.1056674, 0.1108613, 0.1288885, 0.1887352, 0.3784315, 0.9873504", \
                        "0.1023165, 0.1043568, 0.1097053, 0.1279049, 0.1875472, 0.3775567, 0.9863064", \
                        "0.1015072, 0.1034768, 0.1088400, 0.1270543, 0.1866274, 0.3767557, 0.9856944", \
                        "0.1041482, 0.1058589, 0.1112643, 0.1292190, 0.1889062, 0.3787555, 0.9876924", \
                        "0.1126624, 0.1141983, 0.1194426, 0.1373651, 0.1966570, 0.3866197, 0.9956124", \
                        "0.1269301, 0.1283412, 0.1337067, 0.1516706, 0.2108842, 0.4004041, 1.0087344");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.287591;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.221621, 0.225130, 0.233232, 0.254081, 0.303540, 0.432906, 0.834773", \
                        "0.228241, 0.230375, 0.238671, 0.259580, 0.308912, 0.438123, 0.840495", \
                        "0.238843, 0.241515, 0.249722, 0.270717, 0.320124, 0.449768, 0.851517", \
                        "0.263221, 0.265736, 0.273981, 0.294924, 0.344539, 0.474422, 0.876784", \
                        "0.312658, 0.316004, 0.324516, 0.345403, 0.395351, 0.525172, 0.927555", \
                        "0.407747, 0.408794, 0.419016, 0.440325, 0.490470, 0.619549, 1.022712", \
                        "0.580239, 0.581857, 0.587691, 0.613416, 0.660867, 0.791417, 1.191458");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.304378, 0.306079, 0.314673, 0.336359, 0.393473, 0.569497, 1.127716", \
                        "0.300787, 0.302621, 0.311049, 0.332816, 0.389788, 0.565695, 1.123179", \
                        "0.308267, 0.311555, 0.320234, 0.342068, 0.399058, 0.573772, 1.131682", \
                        "0.345253, 0.350123, 0.358206, 0.379767, 0.437290, 0.612061, 1.170146", \
                        "0.423454, 0.427621, 0.435353, 0.457690, 0.514447, 0.691519, 1.247971", \
                        "0.526732, 0.525876, 0.533937, 0.553378, 0.612963, 0.793285, 1.345974", \
                        "0.554662, 0.556799, 0.565517, 0.587373, 0.644340, 0.829172, 1.380542");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.032392, 0.030470, 0.036396, 0.053855, 0.104217, 0.270864, 0.834583", \
                        "0.034356, 0.030793, 0.036169, 0.053349, 0.104154, 0.270432, 0.835792", \
                        "0.033708, 0.030952, 0.036085, 0.053579, 0.103891, 0.270941, 0.834508", \
                        "0.031655, 0.030999, 0.036096, 0.053331, 0.104660, 0.271611, 0.835644", \
                        "0.031823, 0.031138, 0.036341, 0.054257, 0.104648, 0.272417, 0.834576", \
                        "0.034109, 0.032218, 0.037493, 0.054627, 0.105474, 0.272436, 0.833882", \
                        "0.037327, 0.033455, 0.039029, 0.056190, 0.106656, 0.272343, 0.833790");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.032545, 0.031585, 0.038349, 0.062013, 0.142214, 0.415221, 1.287591", \
                        "0.032182, 0.031106, 0.038338, 0.062068, 0.142344, 0.415586, 1.282515", \
                        "0.032061, 0.031604, 0.038252, 0.061731, 0.141550, 0.418977, 1.282971", \
                        "0.032591, 0.030817, 0.038477, 0.062004, 0.142137, 0.413007, 1.286972", \
                        "0.032825, 0.031601, 0.038647, 0.062336, 0.141603, 0.417277, 1.284579", \
                        "0.030556, 0.031250, 0.039135, 0.062330, 0.141335, 0.411937, 1.287496", \
                        "0.032967, 0.031856, 0.039012, 0.062424, 0.141987, 0.415666, 1.287162");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
