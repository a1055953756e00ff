library ("kr_hd__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPB", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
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
            value : 0.0000099;
            when : "!A";
        }
        leakage_power () {
            value : 0.1135560;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 0.0567830;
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
            capacitance : 0.0025936;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025891;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025981;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0022635, -0.0037143, -0.0078455, -0.0190634, -0.0492454, -0.1299891, -0.3455807", \
                        "-0.0025635, -0.0040601, -0.0080577, -0.0191768, -0.0492944, -0.1299855, -0.3455711", \
                        "-0.0026292, -0.0041795, -0.0082517, -0.0193409, -0.0493823, -0.1300689, -0.3457921", \
                        "-0.0024534, -0.0041112, -0.0083442, -0.0195206, -0.0494641, -0.1300838, -0.3456138", \
                        "-0.0007179, -0.0026516, -0.0076488, -0.0193269, -0.0495258, -0.1301288, -0.3455808", \
                        "0.0048984, 0.0025699, -0.0033797, -0.0169712, -0.0484881, -0.1296747, -0.3453924", \
                        "0.0187929, 0.0160978, 0.0090996, -0.0068281, -0.0430462, -0.1273292, -0.3442709");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0093350, 0.0111669, 0.0156901, 0.0273955, 0.0576096, 0.1391440, 0.3538121", \
                        "0.0092732, 0.0107160, 0.0154894, 0.0270395, 0.0575809, 0.1382821, 0.3537828", \
                        "0.0095801, 0.0112282, 0.0153143, 0.0269389, 0.0574162, 0.1383114, 0.3538179", \
                        "0.0103542, 0.0119700, 0.0158927, 0.0271485, 0.0573382, 0.1381476, 0.3537828", \
                        "0.0124825, 0.0140617, 0.0175956, 0.0283834, 0.0580990, 0.1384206, 0.3538316", \
                        "0.0185229, 0.0198670, 0.0228218, 0.0326213, 0.0612257, 0.1402516, 0.3545745", \
                        "0.0310469, 0.0322355, 0.0348787, 0.0436913, 0.0704843, 0.1472170, 0.3588119");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 1.600539;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.011861, 0.014211, 0.020310, 0.036123, 0.077291, 0.188272, 0.482383", \
                        "0.015263, 0.018096, 0.024328, 0.040105, 0.081987, 0.192107, 0.487898", \
                        "0.018460, 0.022793, 0.032218, 0.049779, 0.091227, 0.201657, 0.495846", \
                        "0.020091, 0.026597, 0.040651, 0.067225, 0.113792, 0.224340, 0.519637", \
                        "0.015883, 0.025737, 0.046387, 0.085698, 0.155906, 0.277274, 0.571363", \
                        "-0.002495, 0.010706, 0.040404, 0.097482, 0.201146, 0.380140, 0.691945", \
                        "-0.060970, -0.044762, -0.001903, 0.081573, 0.232823, 0.496485, 0.945795");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.019655, 0.024924, 0.038432, 0.072843, 0.164516, 0.405810, 1.047611", \
                        "0.023719, 0.028760, 0.042218, 0.077023, 0.168536, 0.411914, 1.052000", \
                        "0.032766, 0.039171, 0.052643, 0.087257, 0.179353, 0.423527, 1.062306", \
                        "0.044477, 0.054453, 0.074325, 0.112141, 0.202820, 0.445780, 1.087280", \
                        "0.063789, 0.077949, 0.105552, 0.160748, 0.261108, 0.502618, 1.144308", \
                        "0.098342, 0.118734, 0.154740, 0.232125, 0.377791, 0.637101, 1.276018", \
                        "0.179051, 0.197869, 0.244055, 0.344759, 0.547318, 0.919163, 1.589784");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.007172, 0.010083, 0.017804, 0.038846, 0.094176, 0.243563, 0.640233", \
                        "0.010176, 0.012069, 0.018812, 0.038732, 0.094636, 0.243342, 0.641378", \
                        "0.016701, 0.019460, 0.025363, 0.041647, 0.094385, 0.243372, 0.641531", \
                        "0.027867, 0.030812, 0.039738, 0.058296, 0.102428, 0.243539, 0.641591", \
                        "0.048323, 0.052083, 0.064496, 0.090810, 0.139786, 0.256581, 0.640844", \
                        "0.089933, 0.093745, 0.111387, 0.147333, 0.217777, 0.344406, 0.667090", \
                        "0.188818, 0.182383, 0.203093, 0.253829, 0.347848, 0.529890, 0.849128");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.017606, 0.024017, 0.043367, 0.094128, 0.229353, 0.595487, 1.546496", \
                        "0.018394, 0.024320, 0.042905, 0.093876, 0.230560, 0.596403, 1.546354", \
                        "0.026814, 0.031443, 0.046044, 0.094127, 0.231531, 0.592662, 1.546402", \
                        "0.041924, 0.047228, 0.062661, 0.102311, 0.229508, 0.595671, 1.546663", \
                        "0.066534, 0.070189, 0.094042, 0.139783, 0.246058, 0.593999, 1.542698", \
                        "0.111439, 0.112373, 0.144506, 0.210834, 0.330361, 0.629120, 1.546810", \
                        "0.214210, 0.202915, 0.238049, 0.322958, 0.499689, 0.807506, 1.600539");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 0.2271186;
            when : "!A";
        }
        leakage_power () {
            value : 0.0351486;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 0.1311336;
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
            capacitance : 0.0021243;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021164;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021323;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0195694, 0.0178298, 0.0126337, -0.0028151, -0.0485614, -0.1835808, -0.5789424", \
                        "0.0198578, 0.0176243, 0.0124496, -0.0029141, -0.0487927, -0.1837183, -0.5789279", \
                        "0.0197751, 0.0174847, 0.0122766, -0.0031352, -0.0489185, -0.1838101, -0.5792191", \
                        "0.0200448, 0.0182342, 0.0123504, -0.0027103, -0.0487765, -0.1834917, -0.5791116", \
                        "0.0216148, 0.0203434, 0.0135001, -0.0021778, -0.0479392, -0.1828492, -0.5782544", \
                        "0.0273952, 0.0240158, 0.0175325, 0.0010641, -0.0450475, -0.1797225, -0.5753247", \
                        "0.0364057, 0.0332705, 0.0260702, 0.0080320, -0.0388311, -0.1741208, -0.5696686");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0170737, 0.0188136, 0.0240558, 0.0401284, 0.0865313, 0.2215021, 0.6166498", \
                        "0.0163841, 0.0188163, 0.0239361, 0.0400413, 0.0864006, 0.2212700, 0.6165309", \
                        "0.0169032, 0.0181720, 0.0238723, 0.0399198, 0.0862762, 0.2211745, 0.6164022", \
                        "0.0170486, 0.0187619, 0.0240289, 0.0398342, 0.0862000, 0.2212915, 0.6164704", \
                        "0.0180836, 0.0195173, 0.0246857, 0.0402854, 0.0864111, 0.2213695, 0.6166342", \
                        "0.0221218, 0.0229844, 0.0278624, 0.0429836, 0.0886486, 0.2234579, 0.6185862", \
                        "0.0312491, 0.0318374, 0.0364262, 0.0507076, 0.0946916, 0.2284012, 0.6227026");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.418652;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.067658, 0.071426, 0.079269, 0.096538, 0.134474, 0.229946, 0.505749", \
                        "0.072247, 0.075381, 0.083466, 0.100745, 0.138622, 0.234398, 0.509342", \
                        "0.083399, 0.086705, 0.094594, 0.111755, 0.149815, 0.245495, 0.521316", \
                        "0.109725, 0.112820, 0.120992, 0.138165, 0.176272, 0.271503, 0.547472", \
                        "0.155690, 0.158950, 0.168077, 0.187780, 0.227954, 0.324598, 0.597520", \
                        "0.223749, 0.225358, 0.236047, 0.259675, 0.305808, 0.404992, 0.677547", \
                        "0.328011, 0.334106, 0.346695, 0.374664, 0.429859, 0.535317, 0.806181");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.051578, 0.055084, 0.064675, 0.090345, 0.163385, 0.375227, 0.988157", \
                        "0.055648, 0.058857, 0.068548, 0.094126, 0.167056, 0.379014, 0.992316", \
                        "0.065100, 0.068682, 0.078258, 0.103720, 0.176425, 0.388067, 1.001650", \
                        "0.082888, 0.085844, 0.095717, 0.121173, 0.193446, 0.406199, 1.018383", \
                        "0.102556, 0.105758, 0.117125, 0.143167, 0.214988, 0.426896, 1.040041", \
                        "0.115252, 0.118983, 0.132759, 0.162174, 0.233690, 0.446023, 1.057415", \
                        "0.102758, 0.107547, 0.124180, 0.160690, 0.235623, 0.443911, 1.057436");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.018748, 0.019749, 0.025677, 0.040929, 0.081790, 0.206085, 0.583858", \
                        "0.018859, 0.020142, 0.025602, 0.040657, 0.081973, 0.205856, 0.583711", \
                        "0.018048, 0.019710, 0.025702, 0.040857, 0.081653, 0.205696, 0.581915", \
                        "0.021214, 0.020578, 0.026285, 0.041472, 0.082161, 0.206191, 0.582693", \
                        "0.030788, 0.027417, 0.033506, 0.047614, 0.086273, 0.207558, 0.582699", \
                        "0.050314, 0.038975, 0.044687, 0.060188, 0.097850, 0.212509, 0.584075", \
                        "0.058590, 0.055008, 0.060779, 0.078335, 0.115432, 0.223161, 0.586509");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.019628, 0.022321, 0.033736, 0.069515, 0.178141, 0.498548, 1.417464", \
                        "0.020309, 0.022515, 0.033837, 0.069445, 0.178204, 0.498848, 1.418546", \
                        "0.018607, 0.022334, 0.033582, 0.069599, 0.178216, 0.499041, 1.418652", \
                        "0.027196, 0.025566, 0.035863, 0.070139, 0.176217, 0.498856, 1.415356", \
                        "0.032588, 0.031811, 0.041273, 0.072007, 0.179757, 0.498213, 1.415904", \
                        "0.045332, 0.041840, 0.051744, 0.080291, 0.180247, 0.498146, 1.417979", \
                        "0.057347, 0.055780, 0.069095, 0.098992, 0.188041, 0.496394, 1.418417");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 0.3595367;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.1231638;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.3703586;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.1757816;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 0.3595644;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.1232054;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 0.3704002;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.1758093;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 0.2572275;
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
            capacitance : 0.0094018;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0092165;
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    values("0.1026833, 0.1030825, 0.1032870, 0.1037944, 0.1095845, 0.1250597");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    values("0.0596154, 0.0590333, 0.0587890, 0.0606450, 0.0674218, 0.0780322");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    values("0.0380273, 0.0376451, 0.0374106, 0.0374952, 0.0369628, 0.0373249");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    values("0.0094581, 0.0087805, 0.0083998, 0.0086888, 0.0089952, 0.0104845");
                }
                when : "!D&!Q";
            }
            max_transition : 0.540522;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0095871;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    values("0.249972, 0.834333, 0.901870");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    values("0.119178, 0.834333, 0.901870");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014962;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015358;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0017161, 0.0017309, 0.0017950, 0.0017954, 0.0017762, 0.0017856, 0.0017780");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0038352, 0.0037299, 0.0037099, 0.0037178, 0.0037210, 0.0037054, 0.0037257");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014566;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.020215, -0.084619, -0.165023", \
                        "-0.075830, -0.100000, -0.095378", \
                        "-0.077368, -0.103061, -0.100000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.027214, 0.207617, 0.699398", \
                        "-0.007715, 0.268359, 0.903060", \
                        "0.203271, 0.276472, 1.011139");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.081966, 0.290918, 0.794987", \
                        "0.154541, 0.375456, 0.975651", \
                        "0.158205, 0.401876, 1.074176");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.540522");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.077181, 0.013379, -0.065332", \
                        "0.123438, 0.097917, 0.103646", \
                        "0.123786, 0.099062, 0.097443");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0649748, 0.0622561, 0.0572167, 0.0430132, -0.0017793, -0.1321698, -0.5097631", \
                        "0.0649537, 0.0623154, 0.0568007, 0.0426156, -0.0024671, -0.1324180, -0.5103781", \
                        "0.0642562, 0.0621894, 0.0570784, 0.0421341, -0.0026886, -0.1325717, -0.5104267", \
                        "0.0654859, 0.0635691, 0.0584889, 0.0432134, -0.0011512, -0.1310723, -0.5092124", \
                        "0.0699520, 0.0680892, 0.0627512, 0.0475974, 0.0032609, -0.1266893, -0.5047541", \
                        "0.0777410, 0.0754543, 0.0702011, 0.0547461, 0.0104277, -0.1194306, -0.4973783");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.1144517, 0.1163374, 0.1215368, 0.1368246, 0.1814039, 0.3104660, 0.6877966", \
                        "0.1141940, 0.1160523, 0.1209721, 0.1365469, 0.1811387, 0.3094715, 0.6869113", \
                        "0.1134820, 0.1154227, 0.1204630, 0.1357423, 0.1808130, 0.3095436, 0.6868021", \
                        "0.1149412, 0.1166707, 0.1219980, 0.1373764, 0.1817744, 0.3113591, 0.6890563", \
                        "0.1273167, 0.1283652, 0.1330900, 0.1494873, 0.1930590, 0.3225462, 0.7001382", \
                        "0.1647436, 0.1666893, 0.1705544, 0.1870113, 0.2316144, 0.3612323, 0.7379935");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.323250;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.139050, 0.142849, 0.152032, 0.171852, 0.212706, 0.308045, 0.570635", \
                        "0.143953, 0.147563, 0.156686, 0.176454, 0.217354, 0.312862, 0.575394", \
                        "0.153499, 0.157518, 0.166476, 0.186356, 0.227238, 0.322581, 0.585418", \
                        "0.174432, 0.177904, 0.187169, 0.206920, 0.247877, 0.343266, 0.605896", \
                        "0.212221, 0.216255, 0.225267, 0.244929, 0.286104, 0.381471, 0.645298", \
                        "0.258387, 0.262376, 0.271549, 0.291415, 0.332868, 0.428319, 0.691381");
                }
                cell_rise ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.237876, 0.242029, 0.251513, 0.275852, 0.343547, 0.539973, 1.108261", \
                        "0.241847, 0.245951, 0.255412, 0.279820, 0.347578, 0.543233, 1.112087", \
                        "0.250577, 0.254563, 0.264317, 0.288583, 0.356095, 0.552786, 1.121741", \
                        "0.273181, 0.276901, 0.286893, 0.311059, 0.378561, 0.574743, 1.143876", \
                        "0.356796, 0.355706, 0.361884, 0.395148, 0.454923, 0.652753, 1.219741", \
                        "0.631142, 0.635733, 0.632610, 0.669220, 0.737369, 0.931370, 1.497781");
                }
                fall_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.025009, 0.026127, 0.032077, 0.047266, 0.087231, 0.204639, 0.563782", \
                        "0.023627, 0.026024, 0.032095, 0.047298, 0.087161, 0.204416, 0.563908", \
                        "0.024733, 0.025872, 0.032122, 0.047340, 0.087234, 0.204534, 0.564140", \
                        "0.023763, 0.026216, 0.032100, 0.047299, 0.087303, 0.204537, 0.564179", \
                        "0.025350, 0.025891, 0.032127, 0.047936, 0.087352, 0.203990, 0.563452", \
                        "0.025810, 0.026892, 0.032533, 0.047702, 0.087897, 0.204333, 0.565039");
                }
                related_pin : "CLK";
                rise_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.540522");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.026445, 0.028479, 0.037706, 0.069565, 0.168551, 0.467743, 1.323018", \
                        "0.026206, 0.028284, 0.037638, 0.069697, 0.169253, 0.468943, 1.322992", \
                        "0.025570, 0.028543, 0.038081, 0.069683, 0.168286, 0.468832, 1.323250", \
                        "0.026561, 0.028631, 0.038002, 0.069043, 0.170685, 0.465751, 1.322438", \
                        "0.029123, 0.029194, 0.038472, 0.069657, 0.169203, 0.467650, 1.321551", \
                        "0.027315, 0.028704, 0.038160, 0.069291, 0.170107, 0.469159, 1.320725");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 0.8086572;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.3451761;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 0.7175704;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.1634087;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 0.8086564;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.3452247;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 0.7176170;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.1634112;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 0.5087152;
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
            capacitance : 0.0146392;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0127335;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.1037784, 0.1036193, 0.1036425, 0.1049047, 0.1125745, 0.1416823, 0.2140379");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0542597, 0.0518743, 0.0506906, 0.0510916, 0.0545382, 0.0612425, 0.0717528");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0249740, 0.0244234, 0.0242153, 0.0242972, 0.0241884, 0.0247473, 0.0265551");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("-0.0026998, -0.0039439, -0.0048327, -0.0054475, -0.0061998, -0.0060023, -0.0047257");
                }
                when : "!D&!Q";
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0165448;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.312441, 0.834333, 2.501000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.105513, 0.834333, 2.501000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014371;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014230;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0020279, 0.0017873, 0.0018112, 0.0019152, 0.0019013, 0.0018924, 0.0018873");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0021403, 0.0021843, 0.0019869, 0.0021373, 0.0021245, 0.0022452, 0.0020945");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014513;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.025814, -0.042871, -0.031152", \
                        "-0.045068, -0.061068, 0.020182", \
                        "0.007096, -0.016797, 0.081250");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.041211, 0.108740, 0.443132", \
                        "-0.060449, 0.106641, 0.658073", \
                        "0.064469, 0.237435, 0.787500");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.080371, 0.238281, 0.593978", \
                        "0.207178, 0.391406, 0.937109", \
                        "0.208040, 0.392708, 0.979883");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 1.500000");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.099512, 0.068408, 0.075374", \
                        "0.144971, 0.133008, 0.214453", \
                        "0.232161, 0.185547, 0.309570");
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
                    values("0.0739146, 0.0713258, 0.0637234, 0.0422524, -0.0265696, -0.2480052, -0.9641135", \
                        "0.0738662, 0.0703572, 0.0629569, 0.0412924, -0.0266618, -0.2495867, -0.9649690", \
                        "0.0723971, 0.0696248, 0.0621127, 0.0406261, -0.0276413, -0.2502860, -0.9653533", \
                        "0.0721884, 0.0698617, 0.0622997, 0.0407817, -0.0276666, -0.2500471, -0.9653504", \
                        "0.0760145, 0.0731247, 0.0652877, 0.0440573, -0.0245336, -0.2467200, -0.9618798", \
                        "0.0852897, 0.0827811, 0.0749991, 0.0535205, -0.0150312, -0.2372539, -0.9524426", \
                        "0.1065369, 0.1028070, 0.0951705, 0.0734471, 0.0044947, -0.2176788, -0.9328082");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.1225439, 0.1242671, 0.1300823, 0.1515973, 0.2216769, 0.4452892, 1.1592838", \
                        "0.1217845, 0.1238200, 0.1290102, 0.1505714, 0.2217452, 0.4440490, 1.1581333", \
                        "0.1192655, 0.1216769, 0.1277203, 0.1492520, 0.2201403, 0.4426801, 1.1568463", \
                        "0.1192774, 0.1217883, 0.1278882, 0.1495429, 0.2197854, 0.4429667, 1.1570608", \
                        "0.1255899, 0.1276340, 0.1336247, 0.1549948, 0.2252181, 0.4484150, 1.1629693", \
                        "0.1347448, 0.1366426, 0.1428841, 0.1638951, 0.2343675, 0.4572914, 1.1718028", \
                        "0.1484594, 0.1498991, 0.1564366, 0.1786566, 0.2475281, 0.4711462, 1.1832103");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.245751;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.145694, 0.148150, 0.154337, 0.169804, 0.204245, 0.290739, 0.553841", \
                        "0.150615, 0.152747, 0.159079, 0.174527, 0.209041, 0.295547, 0.558550", \
                        "0.160561, 0.163119, 0.169303, 0.184872, 0.219332, 0.305861, 0.569143", \
                        "0.182221, 0.184888, 0.191138, 0.206368, 0.241175, 0.327806, 0.591006", \
                        "0.223429, 0.225778, 0.232221, 0.247941, 0.282550, 0.369688, 0.632906", \
                        "0.293967, 0.295374, 0.301770, 0.317788, 0.352665, 0.439623, 0.703143", \
                        "0.407504, 0.406519, 0.413605, 0.429883, 0.464911, 0.552671, 0.815769");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.213216, 0.215696, 0.222680, 0.241224, 0.296056, 0.472410, 1.033547", \
                        "0.215429, 0.217969, 0.224883, 0.243431, 0.298451, 0.474096, 1.035645", \
                        "0.228441, 0.231340, 0.238440, 0.256932, 0.312454, 0.488200, 1.049249", \
                        "0.265720, 0.268774, 0.275921, 0.294550, 0.349324, 0.525910, 1.087395", \
                        "0.341729, 0.345790, 0.349877, 0.367572, 0.420911, 0.601388, 1.162974", \
                        "0.408817, 0.406786, 0.418204, 0.434434, 0.487613, 0.663351, 1.228409", \
                        "0.401531, 0.403898, 0.409346, 0.432675, 0.484672, 0.669691, 1.218300");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.022729, 0.021871, 0.026399, 0.038187, 0.071003, 0.178502, 0.542571", \
                        "0.022964, 0.021924, 0.026086, 0.037939, 0.071059, 0.178498, 0.542652", \
                        "0.022591, 0.021985, 0.026353, 0.038274, 0.071299, 0.178773, 0.542779", \
                        "0.023130, 0.021913, 0.026453, 0.038301, 0.071252, 0.178802, 0.542850", \
                        "0.021380, 0.022581, 0.026580, 0.038113, 0.071310, 0.179212, 0.543171", \
                        "0.025034, 0.023328, 0.027278, 0.039013, 0.071573, 0.178836, 0.543917", \
                        "0.027232, 0.024495, 0.028525, 0.040313, 0.072766, 0.179655, 0.542948");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.022273, 0.023090, 0.029634, 0.051738, 0.132933, 0.399581, 1.243792", \
                        "0.022089, 0.023411, 0.029619, 0.051869, 0.132700, 0.397486, 1.244830", \
                        "0.022739, 0.023121, 0.029465, 0.051711, 0.133137, 0.398445, 1.244748", \
                        "0.023182, 0.024131, 0.029852, 0.051808, 0.132969, 0.399727, 1.241646", \
                        "0.023613, 0.024198, 0.030149, 0.052213, 0.132724, 0.400773, 1.245751", \
                        "0.022689, 0.024288, 0.029988, 0.052027, 0.131626, 0.395929, 1.241856", \
                        "0.023160, 0.023660, 0.029948, 0.052215, 0.132920, 0.398785, 1.244408");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
