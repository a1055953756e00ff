library ("kr_hd__tt_027C_1v80") {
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
    default_operating_conditions : "tt_027C_1v80";
    operating_conditions ("tt_027C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 27.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 27.0000000000;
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
            value : 0.0002398;
            when : "!A";
        }
        leakage_power () {
            value : 0.5725951;
            when : "A";
        }
        area : 3.753600;
        cell_footprint : "kr_hd__inv_1";
        cell_leakage_power : 0.2864175;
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
            capacitance : 0.0025510;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025339;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025681;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("-0.0018102, -0.0028763, -0.0064726, -0.0160408, -0.0417668, -0.1105444, -0.2942357", \
                        "-0.0019744, -0.0031127, -0.0065981, -0.0161332, -0.0418166, -0.1105657, -0.2942499", \
                        "-0.0021749, -0.0033800, -0.0068421, -0.0162682, -0.0418815, -0.1105979, -0.2942534", \
                        "-0.0022148, -0.0034931, -0.0070106, -0.0164671, -0.0419627, -0.1106464, -0.2942690", \
                        "-0.0016561, -0.0031668, -0.0068889, -0.0165067, -0.0421028, -0.1107037, -0.2942898", \
                        "0.0006700, -0.0009626, -0.0054610, -0.0157644, -0.0417219, -0.1105617, -0.2943158", \
                        "0.0069292, 0.0049916, -0.0000830, -0.0119358, -0.0397715, -0.1097248, -0.2938716");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0082425, 0.0098918, 0.0137182, 0.0234012, 0.0492637, 0.1178164, 0.3016375", \
                        "0.0081178, 0.0094274, 0.0134102, 0.0232852, 0.0492950, 0.1177354, 0.3016231", \
                        "0.0081780, 0.0095572, 0.0132953, 0.0231731, 0.0491654, 0.1171270, 0.3016717", \
                        "0.0086316, 0.0099565, 0.0135124, 0.0231135, 0.0490479, 0.1171090, 0.3016375", \
                        "0.0095471, 0.0106379, 0.0142267, 0.0234825, 0.0491483, 0.1172080, 0.3016123", \
                        "0.0123653, 0.0135572, 0.0163454, 0.0252085, 0.0502400, 0.1177174, 0.3017041", \
                        "0.0179118, 0.0191004, 0.0218803, 0.0302336, 0.0541534, 0.1205038, 0.3031135");
                }
            }
            max_capacitance : 0.1812840;
            max_transition : 1.735536;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.015819, 0.019120, 0.027404, 0.048985, 0.106017, 0.258500, 0.664860", \
                        "0.020316, 0.023576, 0.032017, 0.053886, 0.111137, 0.263815, 0.668529", \
                        "0.027487, 0.032443, 0.042854, 0.064737, 0.122201, 0.274186, 0.680242", \
                        "0.036001, 0.043464, 0.059775, 0.089831, 0.147600, 0.299766, 0.705171", \
                        "0.044846, 0.055633, 0.081404, 0.127707, 0.206796, 0.360392, 0.765444", \
                        "0.048603, 0.067005, 0.103641, 0.174136, 0.296574, 0.499087, 0.903025", \
                        "0.030290, 0.061307, 0.116985, 0.222362, 0.408638, 0.719244, 1.231022");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.022669, 0.028053, 0.042984, 0.080497, 0.179823, 0.443406, 1.147244", \
                        "0.026534, 0.032307, 0.047278, 0.084817, 0.184519, 0.449146, 1.152108", \
                        "0.037061, 0.043913, 0.058115, 0.096049, 0.195929, 0.461679, 1.163514", \
                        "0.051556, 0.061596, 0.082592, 0.122489, 0.221423, 0.487868, 1.189633", \
                        "0.072446, 0.086134, 0.117978, 0.177957, 0.284408, 0.548619, 1.249902", \
                        "0.098345, 0.120154, 0.167079, 0.257031, 0.415297, 0.692212, 1.393592", \
                        "0.138787, 0.177970, 0.238648, 0.366473, 0.605379, 1.006704, 1.727609");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.010194, 0.014532, 0.025160, 0.053748, 0.130319, 0.335491, 0.883375", \
                        "0.011722, 0.014836, 0.024899, 0.053915, 0.130366, 0.335643, 0.881760", \
                        "0.019671, 0.022119, 0.029021, 0.054159, 0.130053, 0.335693, 0.883453", \
                        "0.031537, 0.034795, 0.044684, 0.066119, 0.133516, 0.335010, 0.883515", \
                        "0.053688, 0.057878, 0.072285, 0.101690, 0.158199, 0.340841, 0.884087", \
                        "0.095070, 0.098442, 0.121719, 0.164958, 0.244834, 0.399780, 0.890947", \
                        "0.189005, 0.182051, 0.208618, 0.276523, 0.393231, 0.595598, 1.000662");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.020894, 0.028246, 0.049123, 0.104709, 0.252092, 0.649725, 1.706410", \
                        "0.020531, 0.027374, 0.048194, 0.104508, 0.251969, 0.651496, 1.705693", \
                        "0.029848, 0.032462, 0.050426, 0.103828, 0.252211, 0.653017, 1.705665", \
                        "0.047358, 0.052428, 0.065769, 0.110035, 0.253989, 0.652681, 1.704456", \
                        "0.077404, 0.080943, 0.102462, 0.146925, 0.269663, 0.655236, 1.702231", \
                        "0.125823, 0.128179, 0.159840, 0.229087, 0.345814, 0.681974, 1.705270", \
                        "0.231047, 0.206782, 0.256541, 0.358686, 0.540820, 0.854184, 1.735536");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__buf_2: from its Magic RC extraction, sha256 cea4077a439be5c1, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__buf_2") {
        leakage_power () {
            value : 1.1452567;
            when : "!A";
        }
        leakage_power () {
            value : 0.2222179;
            when : "A";
        }
        area : 5.004800;
        cell_footprint : "kr_hd__buf_2";
        cell_leakage_power : 0.6837373;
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
            capacitance : 0.0020682;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020234;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021131;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0169268, 0.0152528, 0.0108029, -0.0020980, -0.0411811, -0.1562141, -0.4931876", \
                        "0.0170259, 0.0153039, 0.0108237, -0.0023232, -0.0413101, -0.1562863, -0.4931593", \
                        "0.0164934, 0.0150652, 0.0105544, -0.0024087, -0.0413814, -0.1563664, -0.4934183", \
                        "0.0167984, 0.0148977, 0.0105599, -0.0022939, -0.0414584, -0.1563701, -0.4932189", \
                        "0.0175342, 0.0154793, 0.0108603, -0.0022748, -0.0411947, -0.1560861, -0.4930526", \
                        "0.0199667, 0.0172399, 0.0122825, -0.0011730, -0.0399668, -0.1549519, -0.4918412", \
                        "0.0234414, 0.0212581, 0.0158268, 0.0016672, -0.0376304, -0.1526144, -0.4895494");
                }
                related_pin : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.0145988, 0.0162438, 0.0210139, 0.0347717, 0.0743068, 0.1891984, 0.5261143", \
                        "0.0144251, 0.0163210, 0.0208978, 0.0346821, 0.0742414, 0.1890886, 0.5260369", \
                        "0.0143114, 0.0159459, 0.0207363, 0.0345145, 0.0740864, 0.1890094, 0.5259325", \
                        "0.0147138, 0.0160665, 0.0206969, 0.0343253, 0.0739063, 0.1889518, 0.5258983", \
                        "0.0148850, 0.0163655, 0.0209064, 0.0344229, 0.0739115, 0.1887970, 0.5257543", \
                        "0.0163889, 0.0177114, 0.0222320, 0.0353322, 0.0746270, 0.1896556, 0.5265751", \
                        "0.0201555, 0.0213130, 0.0254252, 0.0380495, 0.0767089, 0.1913170, 0.5281285");
                }
            }
            max_capacitance : 0.3158670;
            max_transition : 1.563728;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.092438, 0.096432, 0.107030, 0.129874, 0.180618, 0.311708, 0.687310", \
                        "0.096156, 0.100794, 0.111321, 0.134145, 0.184891, 0.315102, 0.691303", \
                        "0.107118, 0.111516, 0.122464, 0.145455, 0.196374, 0.327145, 0.701780", \
                        "0.135654, 0.139057, 0.150266, 0.172780, 0.224237, 0.354634, 0.730901", \
                        "0.191049, 0.195586, 0.207061, 0.230836, 0.283720, 0.413666, 0.790169", \
                        "0.272597, 0.275576, 0.288764, 0.317845, 0.376422, 0.509519, 0.883243", \
                        "0.379236, 0.384207, 0.402492, 0.437880, 0.507130, 0.647591, 1.018434");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.069613, 0.073960, 0.085232, 0.113970, 0.193394, 0.424316, 1.094190", \
                        "0.074192, 0.078282, 0.089619, 0.118437, 0.197880, 0.427967, 1.098866", \
                        "0.085664, 0.089434, 0.100669, 0.129427, 0.208672, 0.439722, 1.109368", \
                        "0.108841, 0.113562, 0.124857, 0.153500, 0.233328, 0.464429, 1.133953", \
                        "0.148372, 0.153517, 0.166015, 0.195584, 0.274380, 0.506220, 1.176250", \
                        "0.193732, 0.201140, 0.217427, 0.250259, 0.329770, 0.558880, 1.229832", \
                        "0.247995, 0.253780, 0.274035, 0.315079, 0.398775, 0.628099, 1.296190");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.024742, 0.026227, 0.033634, 0.054201, 0.109996, 0.280406, 0.793286", \
                        "0.025313, 0.025578, 0.033839, 0.053393, 0.109692, 0.280124, 0.791605", \
                        "0.024387, 0.025705, 0.033526, 0.053616, 0.109352, 0.279089, 0.791932", \
                        "0.024150, 0.026288, 0.034053, 0.054159, 0.109587, 0.280085, 0.793526", \
                        "0.037087, 0.031865, 0.039155, 0.057677, 0.111881, 0.280044, 0.792866", \
                        "0.066249, 0.045091, 0.051889, 0.070981, 0.122392, 0.284342, 0.793384", \
                        "0.080388, 0.064701, 0.072399, 0.093700, 0.143493, 0.297322, 0.795864");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0014646, 0.0042902, 0.0125672, 0.0368123, 0.1078320, 0.3158670");
                    values("0.023618, 0.027688, 0.040083, 0.078424, 0.196861, 0.542843, 1.562366", \
                        "0.025143, 0.027681, 0.039987, 0.077915, 0.196591, 0.544834, 1.561968", \
                        "0.025924, 0.027680, 0.039956, 0.078697, 0.197518, 0.543179, 1.562719", \
                        "0.028110, 0.028728, 0.040714, 0.078382, 0.197057, 0.544685, 1.562490", \
                        "0.038335, 0.035765, 0.046327, 0.081061, 0.198513, 0.544142, 1.562001", \
                        "0.048191, 0.048620, 0.058321, 0.089884, 0.199921, 0.545215, 1.563728", \
                        "0.072560, 0.066127, 0.077937, 0.108654, 0.208676, 0.551473, 1.563165");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    /* kr_hd__ipdco_2: from its Magic RC extraction, sha256 be495b64c147361f, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdco_2") {
        leakage_power () {
            value : 1.7752475;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.6266146;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 1.7801287;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.8422884;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 1.7755864;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 0.6269533;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 1.7804677;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.8423075;
            when : "D&CLK&Q";
        }
        area : 36.284800;
        cell_footprint : "kr_hd__ipdco_2";
        cell_leakage_power : 1.2561993;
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
            capacitance : 0.0091774;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0089215;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    values("0.0814158, 0.0814932, 0.0812722, 0.0815758, 0.0834741, 0.0935867, 0.0944543");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    values("0.0519784, 0.0515014, 0.0510469, 0.0513581, 0.0549319, 0.0656685, 0.0667048");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    values("0.0321998, 0.0318370, 0.0314771, 0.0316368, 0.0314381, 0.0308408, 0.0308349");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    values("0.0082132, 0.0078374, 0.0076709, 0.0071714, 0.0075201, 0.0084635, 0.0082096");
                }
                when : "!D&!Q";
            }
            max_transition : 0.714015;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0094333;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    values("0.292920, 0.834333, 1.191025");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    values("0.154317, 0.834333, 1.191025");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0013793;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015351;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0012794, 0.0013767, 0.0014939, 0.0014983, 0.0014733, 0.0014890, 0.0014861");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0042848, 0.0042549, 0.0041718, 0.0043254, 0.0042856, 0.0043039, 0.0043372");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012234;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.025814, -0.113184, -0.233870", \
                        "-0.117578, -0.177865, -0.224805", \
                        "-0.148366, -0.206980, -0.249122");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.037012, 0.218604, 0.779720", \
                        "-0.058252, 0.148568, 0.769010", \
                        "-0.031269, 0.174136, 0.814614");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.115462, 0.348340, 0.919613", \
                        "0.238281, 0.471159, 1.120182", \
                        "0.268523, 0.511382, 1.109223");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.010000, 0.500000, 0.714015");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.102702, 0.008594, -0.109554", \
                        "0.207178, 0.139388, 0.094010", \
                        "0.224668, 0.164616, 0.117343");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0549774, 0.0532247, 0.0488067, 0.0365230, -0.0012340, -0.1125396, -0.4339818", \
                        "0.0550319, 0.0531560, 0.0487376, 0.0363761, -0.0018867, -0.1123105, -0.4344631", \
                        "0.0545125, 0.0529078, 0.0483567, 0.0357798, -0.0019290, -0.1126244, -0.4345241", \
                        "0.0549677, 0.0534989, 0.0489403, 0.0362632, -0.0014934, -0.1121787, -0.4341551", \
                        "0.0572017, 0.0555359, 0.0515355, 0.0385491, 0.0009071, -0.1096745, -0.4317093", \
                        "0.0637844, 0.0622294, 0.0576744, 0.0450060, 0.0074206, -0.1032593, -0.4252363", \
                        "0.0649013, 0.0633175, 0.0589078, 0.0460257, 0.0083215, -0.1022180, -0.4243054");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.0947828, 0.0957933, 0.1005168, 0.1140400, 0.1523940, 0.2621075, 0.5842330", \
                        "0.0944924, 0.0953953, 0.0999964, 0.1138683, 0.1521420, 0.2618771, 0.5839504", \
                        "0.0937305, 0.0950026, 0.0995568, 0.1130766, 0.1511232, 0.2614541, 0.5833942", \
                        "0.0936230, 0.0953530, 0.0996619, 0.1130628, 0.1511988, 0.2616035, 0.5834950", \
                        "0.0973040, 0.0988177, 0.1034576, 0.1166588, 0.1547808, 0.2651891, 0.5869870", \
                        "0.1279696, 0.1285024, 0.1330023, 0.1468778, 0.1850856, 0.2926607, 0.6156826", \
                        "0.1360688, 0.1370983, 0.1403868, 0.1551880, 0.1933422, 0.3034931, 0.6250570");
                }
            }
            max_capacitance : 0.3030490;
            max_transition : 1.458031;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.191221, 0.195414, 0.207272, 0.232318, 0.286037, 0.414879, 0.775653", \
                        "0.196748, 0.201370, 0.212788, 0.238066, 0.291694, 0.420605, 0.780077", \
                        "0.207558, 0.212820, 0.224233, 0.249457, 0.302954, 0.431958, 0.793491", \
                        "0.232084, 0.236529, 0.248646, 0.273668, 0.327250, 0.456216, 0.817396", \
                        "0.283991, 0.288542, 0.300159, 0.325386, 0.379117, 0.507995, 0.869037", \
                        "0.379891, 0.384517, 0.396227, 0.421726, 0.475659, 0.604238, 0.965919", \
                        "0.394151, 0.399473, 0.411001, 0.436420, 0.490434, 0.619268, 0.980195");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.296303, 0.301201, 0.312728, 0.340261, 0.414613, 0.629651, 1.249610", \
                        "0.300418, 0.305421, 0.316623, 0.344858, 0.419292, 0.634716, 1.254341", \
                        "0.309869, 0.314953, 0.326491, 0.354197, 0.428844, 0.644136, 1.264949", \
                        "0.332415, 0.337087, 0.349135, 0.376810, 0.451330, 0.666449, 1.286687", \
                        "0.394827, 0.398688, 0.408612, 0.439385, 0.513876, 0.727319, 1.348628", \
                        "0.778333, 0.773838, 0.784867, 0.822704, 0.897141, 1.074811, 1.709922", \
                        "0.900763, 0.902636, 0.898522, 0.945208, 1.019662, 1.235693, 1.855434");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.030261, 0.032286, 0.039442, 0.059631, 0.113956, 0.275480, 0.765071", \
                        "0.029702, 0.031664, 0.039537, 0.060032, 0.113851, 0.274579, 0.766981", \
                        "0.029918, 0.032388, 0.039455, 0.059831, 0.114569, 0.274655, 0.767114", \
                        "0.029662, 0.032139, 0.039370, 0.059744, 0.113772, 0.275169, 0.768474", \
                        "0.028467, 0.031969, 0.039233, 0.060072, 0.113647, 0.275672, 0.768227", \
                        "0.032173, 0.033173, 0.040216, 0.060698, 0.114157, 0.275879, 0.768398", \
                        "0.031104, 0.032001, 0.040215, 0.060400, 0.115176, 0.274715, 0.764837");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 0.714015");
                    index_2("0.0005000, 0.0014545, 0.0042314, 0.0123095, 0.0358096, 0.1041730, 0.3030490");
                    values("0.031596, 0.034306, 0.044570, 0.079006, 0.189592, 0.512260, 1.457615", \
                        "0.032582, 0.034548, 0.044502, 0.079208, 0.189322, 0.516998, 1.457608", \
                        "0.032077, 0.034956, 0.044527, 0.079439, 0.187665, 0.514442, 1.458031", \
                        "0.033433, 0.034682, 0.044586, 0.079385, 0.188784, 0.513110, 1.454241", \
                        "0.033432, 0.035027, 0.045351, 0.079704, 0.187523, 0.517022, 1.455001", \
                        "0.033264, 0.035588, 0.046081, 0.080161, 0.189029, 0.516721, 1.457491", \
                        "0.032738, 0.036375, 0.045702, 0.080057, 0.188821, 0.516087, 1.457546");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    /* kr_hd__ipdcopcs_4: from its Magic RC extraction, sha256 7ffe75c4f3b336a7, engine sha256 9123afc4251ce038 */
    cell ("kr_hd__ipdcopcs_4") {
        leakage_power () {
            value : 4.1244300;
            when : "!D&!CLK&!Q";
        }
        leakage_power () {
            value : 1.8311814;
            when : "!D&!CLK&Q";
        }
        leakage_power () {
            value : 3.5824194;
            when : "!D&CLK&!Q";
        }
        leakage_power () {
            value : 0.9458422;
            when : "!D&CLK&Q";
        }
        leakage_power () {
            value : 4.1247414;
            when : "D&!CLK&!Q";
        }
        leakage_power () {
            value : 1.8315378;
            when : "D&!CLK&Q";
        }
        leakage_power () {
            value : 3.5827722;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.9458413;
            when : "D&CLK&Q";
        }
        area : 40.038400;
        cell_footprint : "kr_hd__ipdcopcs_4";
        cell_leakage_power : 2.6210957;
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
            capacitance : 0.0142894;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0122176;
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    values("0.0788042, 0.0788108, 0.0784334, 0.0788636, 0.0816080, 0.0840985");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    values("0.0465008, 0.0455855, 0.0450776, 0.0471584, 0.0597796, 0.0884504");
                }
                when : "D&Q";
            }
            internal_power () {
                fall_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    values("0.0215329, 0.0211622, 0.0209203, 0.0208012, 0.0208447, 0.0210136");
                }
                rise_power ("power_inputs_6") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    values("-0.0018714, -0.0026917, -0.0036858, -0.0041686, -0.0048797, -0.0049068");
                }
                when : "!D&!Q";
            }
            max_transition : 0.372925;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0163611;
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.372925");
                    values("0.374910, 0.645967");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.010000, 0.372925");
                    values("0.167982, 0.622542");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0014090;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0013745;
            internal_power () {
                fall_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0016639, 0.0016608, 0.0015647, 0.0015683, 0.0015846, 0.0015859, 0.0015883");
                }
                rise_power ("power_inputs_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0021540, 0.0021222, 0.0020818, 0.0020947, 0.0020897, 0.0021759, 0.0020948");
                }
            }
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014435;
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.372925");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.039811, -0.095605, -0.149723", \
                        "-0.096019, -0.166911, -0.197142");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.372925");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("-0.062207, 0.108740, 0.508154", \
                        "-0.129857, -0.010785, 0.513764");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.372925");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.133008, 0.310059, 0.730664", \
                        "0.309288, 0.569926, 1.200561");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_3_1") {
                    index_1("0.010000, 0.372925");
                    index_2("0.010000, 0.500000, 1.500000");
                    values("0.137793, 0.073193, -0.001009", \
                        "0.160656, 0.122435, 0.112393");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.0616270, 0.0597533, 0.0536601, 0.0360348, -0.0215903, -0.2103919, -0.8204733", \
                        "0.0617243, 0.0597816, 0.0534080, 0.0362867, -0.0217292, -0.2115614, -0.8203012", \
                        "0.0606154, 0.0587793, 0.0523152, 0.0347136, -0.0234578, -0.2126079, -0.8217517", \
                        "0.0601461, 0.0584726, 0.0523821, 0.0343916, -0.0233591, -0.2128621, -0.8221136", \
                        "0.0609545, 0.0590798, 0.0532814, 0.0357083, -0.0226955, -0.2117304, -0.8209674", \
                        "0.0627183, 0.0611843, 0.0548413, 0.0371902, -0.0210305, -0.2102476, -0.8195953");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.1027255, 0.1044207, 0.1101229, 0.1288014, 0.1887838, 0.3787375, 0.9873144", \
                        "0.1024175, 0.1041703, 0.1095298, 0.1280019, 0.1878352, 0.3781651, 0.9862344", \
                        "0.1008265, 0.1028790, 0.1081780, 0.1267710, 0.1866184, 0.3771139, 0.9856044", \
                        "0.1010873, 0.1027848, 0.1083510, 0.1270430, 0.1867894, 0.3773479, 0.9862344", \
                        "0.1129846, 0.1151885, 0.1203541, 0.1391313, 0.1987972, 0.3893647, 0.9987804", \
                        "0.1211317, 0.1224407, 0.1285500, 0.1473367, 0.2069998, 0.3974395, 1.0071144");
                }
            }
            max_capacitance : 0.5465800;
            max_transition : 1.370962;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.207866, 0.211032, 0.219361, 0.239555, 0.284959, 0.401449, 0.760574", \
                        "0.213154, 0.216838, 0.224971, 0.245204, 0.290785, 0.407226, 0.766155", \
                        "0.224994, 0.228805, 0.236910, 0.257026, 0.302851, 0.419291, 0.778445", \
                        "0.250907, 0.254693, 0.262865, 0.283031, 0.328608, 0.445589, 0.804899", \
                        "0.304923, 0.308120, 0.316514, 0.337381, 0.382519, 0.499942, 0.859532", \
                        "0.331789, 0.335922, 0.344403, 0.364420, 0.410398, 0.527518, 0.886918");
                }
                cell_rise ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.305934, 0.309029, 0.317596, 0.339503, 0.400801, 0.593578, 1.205957", \
                        "0.305574, 0.308819, 0.317247, 0.338999, 0.400234, 0.593336, 1.205530", \
                        "0.323003, 0.326936, 0.335211, 0.357238, 0.418695, 0.611466, 1.224318", \
                        "0.395465, 0.398599, 0.407536, 0.429744, 0.490474, 0.682659, 1.297043", \
                        "0.664422, 0.672203, 0.680847, 0.703120, 0.760864, 0.959971, 1.578109", \
                        "0.823898, 0.821557, 0.837285, 0.857345, 0.917661, 1.110525, 1.735437");
                }
                fall_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.029191, 0.027872, 0.033234, 0.048945, 0.093681, 0.239549, 0.730989", \
                        "0.029971, 0.027801, 0.033515, 0.049032, 0.093780, 0.239399, 0.729833", \
                        "0.028886, 0.027984, 0.033569, 0.048997, 0.093933, 0.240019, 0.732720", \
                        "0.028340, 0.028061, 0.033547, 0.049156, 0.094083, 0.240384, 0.731370", \
                        "0.028298, 0.028027, 0.033523, 0.048959, 0.093748, 0.240020, 0.733077", \
                        "0.027286, 0.028430, 0.033693, 0.049615, 0.093906, 0.240356, 0.730624");
                }
                related_pin : "CLK";
                rise_transition ("del_1_6_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.372925");
                    index_2("0.0005000, 0.0016048, 0.0051507, 0.0165315, 0.0530590, 0.1702970, 0.5465800");
                    values("0.030268, 0.029227, 0.036238, 0.060903, 0.146678, 0.442033, 1.370317", \
                        "0.029414, 0.029057, 0.036249, 0.060955, 0.148908, 0.442227, 1.370488", \
                        "0.028199, 0.029156, 0.036117, 0.060782, 0.147281, 0.441810, 1.370962", \
                        "0.030115, 0.029878, 0.037052, 0.061303, 0.147257, 0.441512, 1.367845", \
                        "0.029779, 0.031616, 0.038045, 0.062453, 0.149425, 0.439883, 1.366939", \
                        "0.029302, 0.031996, 0.037908, 0.062378, 0.149271, 0.437519, 1.366606");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
