library ("sosy_dfxmh_1__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_voltage : 1.6000000000;
    nom_temperature : 100.00000000;
    default_operating_conditions : "ss_100C_1v60";
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sosy_dfxmh_1") {
        area : 23.772800000;
        cell_leakage_power : 3.0048261768;
        leakage_power () {
            value : 3.6064371489;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 4.5169901597;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 1.4928582592;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 2.4028894208;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 2.3994592424;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 3.6081957089;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 2.4017824840;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 3.6099969902;
            when : "CLK&D&Q";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018297922;
            rise_capacitance : 0.0018296165;
            fall_capacitance : 0.0018299679;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0156081047, 0.0155671622, 0.0154889223, 0.0153070046, 0.0150029626, 0.0147651190, 0.0147322577");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0207347020, 0.0207026964, 0.0206038513, 0.0204411785, 0.0202485656, 0.0200210958, 0.0199600637");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0155538753, 0.0155108654, 0.0154294029, 0.0152487343, 0.0149462196, 0.0146998020, 0.0146513083");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0207811553, 0.0207486850, 0.0206531860, 0.0204931453, 0.0203032248, 0.0200835302, 0.0200352505");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2752080485, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3629122721, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018714611;
            rise_capacitance : 0.0018713692;
            fall_capacitance : 0.0018715531;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0122835570, 0.0122419913, 0.0121491516, 0.0120635036, 0.0119704046, 0.0119424148, 0.0121704795");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175646026, 0.0175255806, 0.0174460956, 0.0173448774, 0.0172540987, 0.0172444113, 0.0175039615");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005735885, 0.0004912521, 0.0003554697, 0.0002109679, 0.0001270310, 0.0001488742, 0.0003808399");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049782292, 0.0048793060, 0.0047587920, 0.0046664108, 0.0046327171, 0.0046760950, 0.0048899748");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1331243652, 0.3106590820, 0.5320868652", \
                        "0.0045181152, 0.1799364258, 0.3815119141", \
                        "-0.1010491211, 0.0695230957, 0.2650541992");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1417156250, 0.3741080078, 0.7397651367", \
                        "-0.0284352051, 0.1955589844, 0.5485163086", \
                        "-0.2251246094, -0.0049483887, 0.3331792969");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0870153809, -0.2591924316, -0.4553538574", \
                        "0.0245041504, -0.1468011719, -0.3331011230", \
                        "0.1208118164, -0.0468541504, -0.2336901367");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0203518066, -0.2341322754, -0.5261489746", \
                        "0.1366714844, -0.0761567383, -0.3793295898", \
                        "0.3232789062, 0.1101961914, -0.1917442383");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.3356688683;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0333848555, 0.0334360788, 0.0335600245, 0.0337310730, 0.0339367289, 0.0340601303, 0.0340995741", \
                        "0.0333381095, 0.0333950223, 0.0335051882, 0.0336798331, 0.0338793143, 0.0340153172, 0.0340625008", \
                        "0.0332470403, 0.0333050726, 0.0334286425, 0.0336112062, 0.0338027576, 0.0339301735, 0.0339856568", \
                        "0.0330551385, 0.0331147599, 0.0332270664, 0.0334050314, 0.0336029557, 0.0337393004, 0.0337883353", \
                        "0.0326880890, 0.0327523493, 0.0328418159, 0.0330160464, 0.0332212799, 0.0333690800, 0.0334167261", \
                        "0.0323292765, 0.0323916509, 0.0325026813, 0.0326832337, 0.0328857485, 0.0330273164, 0.0330831597", \
                        "0.0321713245, 0.0322291900, 0.0323425702, 0.0325230930, 0.0327305702, 0.0328799185, 0.0329452405");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0346855774, 0.0347876224, 0.0349725218, 0.0351625179, 0.0353188635, 0.0354275524, 0.0355137289", \
                        "0.0346588032, 0.0347576640, 0.0349075844, 0.0351229333, 0.0352871820, 0.0353921373, 0.0354816783", \
                        "0.0345945198, 0.0346474945, 0.0348317445, 0.0350342273, 0.0351922011, 0.0353068934, 0.0353950495", \
                        "0.0343697034, 0.0344480820, 0.0346178915, 0.0348250810, 0.0349891386, 0.0351000988, 0.0351871871", \
                        "0.0340404150, 0.0341293960, 0.0343064170, 0.0344936348, 0.0346630992, 0.0347785263, 0.0348675482", \
                        "0.0338570377, 0.0339145095, 0.0340945384, 0.0342961560, 0.0344524418, 0.0345677444, 0.0346562853", \
                        "0.0338564216, 0.0339500265, 0.0341145200, 0.0343148550, 0.0344753663, 0.0345875558, 0.0346770448");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4679730271, 0.4785822782, 0.5030003638, 0.5617721507, 0.7115031906, 1.1003461710, 2.1177589510", \
                        "0.4737193971, 0.4843174367, 0.5087820705, 0.5675320786, 0.7172602819, 1.1060936573, 2.1231703904", \
                        "0.4868105125, 0.4974221236, 0.5218875975, 0.5806296473, 0.7303607924, 1.1192046164, 2.1362882477", \
                        "0.5164395440, 0.5270386536, 0.5515076077, 0.6102562761, 0.7599882381, 1.1488323725, 2.1659144570", \
                        "0.5837647270, 0.5943703597, 0.6187983097, 0.6775767156, 0.8273292082, 1.2161911243, 2.2332951390", \
                        "0.7076915368, 0.7182902909, 0.7427519719, 0.8015273878, 0.9513110050, 1.3402172068, 2.3573832645", \
                        "0.9018472763, 0.9124819462, 0.9369730792, 0.9957558083, 1.1455837562, 1.5345956516, 2.5518843993");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0387941891, 0.0483392576, 0.0759497229, 0.1524939211, 0.3594033825, 0.9048673227, 2.3356480963", \
                        "0.0381768355, 0.0488095726, 0.0760390861, 0.1524721236, 0.3594496365, 0.9048602024, 2.3356528289", \
                        "0.0385043937, 0.0487957454, 0.0761077822, 0.1525126355, 0.3594162986, 0.9048686798, 2.3356526517", \
                        "0.0381913590, 0.0488176863, 0.0760493254, 0.1524762127, 0.3594401532, 0.9048608518, 2.3356529083", \
                        "0.0387494722, 0.0483418665, 0.0759181640, 0.1524671084, 0.3594372953, 0.9048646014, 2.3356452076", \
                        "0.0380941952, 0.0487621598, 0.0760407813, 0.1524431686, 0.3594673125, 0.9048593336, 2.3356507757", \
                        "0.0387432779, 0.0488377996, 0.0761700945, 0.1525476047, 0.3594392566, 0.9049006277, 2.3356688683");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4871953227, 0.4951667838, 0.5118003794, 0.5458720246, 0.6211264689, 0.8086607672, 1.2985554754", \
                        "0.4929602635, 0.5008365591, 0.5175417279, 0.5516063143, 0.6268674179, 0.8143936588, 1.3039520873", \
                        "0.5059239195, 0.5138604910, 0.5305897556, 0.5646355965, 0.6398887534, 0.8274244058, 1.3169799045", \
                        "0.5353770293, 0.5432793793, 0.5599845993, 0.5940458999, 0.6693045588, 0.8568295978, 1.3463860434", \
                        "0.6022316158, 0.6101874328, 0.6267689653, 0.6608533938, 0.7361058394, 0.9236303325, 1.4131800532", \
                        "0.7233518529, 0.7312912122, 0.7480028408, 0.7820392988, 0.8572799505, 1.0448075857, 1.5343507461", \
                        "0.9109906779, 0.9189533756, 0.9356667397, 0.9697020881, 1.0449397000, 1.2324588353, 1.7219927247");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0278836428, 0.0337022795, 0.0470504908, 0.0803993340, 0.1696377225, 0.4148726453, 1.0669935131", \
                        "0.0281568209, 0.0336388869, 0.0470571419, 0.0803351641, 0.1696420282, 0.4149006929, 1.0670035648", \
                        "0.0275817002, 0.0334680563, 0.0472285755, 0.0804460873, 0.1695542025, 0.4148856602, 1.0670022925", \
                        "0.0280656765, 0.0336394830, 0.0471114280, 0.0803676603, 0.1696284778, 0.4148989287, 1.0670037390", \
                        "0.0283150058, 0.0338125242, 0.0468859323, 0.0802263890, 0.1696770750, 0.4148941832, 1.0669709198", \
                        "0.0276356091, 0.0333884994, 0.0472401219, 0.0804584870, 0.1695442447, 0.4148778996, 1.0670007962", \
                        "0.0276554670, 0.0334074065, 0.0472480222, 0.0804631184, 0.1695476194, 0.4148775140, 1.0669905417");
                }
            }
        }
    }
}
