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
        cell_leakage_power : 2.7636872152;
        leakage_power () {
            value : 3.2307832742;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 4.5169915253;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 1.0105788095;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 2.2962652335;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 2.2928353882;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 3.2325416899;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 2.2951586520;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 3.2343431489;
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
            capacitance : 0.0018296914;
            rise_capacitance : 0.0018295159;
            fall_capacitance : 0.0018298669;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0155936281, 0.0155505098, 0.0154715766, 0.0152896859, 0.0149856438, 0.0147453530, 0.0147088753");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0207712330, 0.0207365532, 0.0206386139, 0.0204788707, 0.0202780483, 0.0200486307, 0.0199884854");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0156887928, 0.0156467093, 0.0155656081, 0.0153849269, 0.0150818942, 0.0148351127, 0.0147863901");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0206539635, 0.0206211457, 0.0205259474, 0.0203671537, 0.0201757554, 0.0199545550, 0.0199041239");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2749080485, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3543122721, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018711884;
            rise_capacitance : 0.0018710972;
            fall_capacitance : 0.0018712795;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0122598505, 0.0122174455, 0.0121252928, 0.0120397942, 0.0119471438, 0.0119180332, 0.0121431429");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175709641, 0.0175324849, 0.0174499213, 0.0173480865, 0.0172565211, 0.0172446771, 0.0175005234");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005693500, 0.0004865440, 0.0003508442, 0.0002062128, 0.0001212114, 0.0001413154, 0.0003703961");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049792174, 0.0048800603, 0.0047595779, 0.0046670276, 0.0046330364, 0.0046759366, 0.0048892178");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1299243652, 0.3074090820, 0.5284118652", \
                        "0.0010681152, 0.1760864258, 0.3765869141", \
                        "-0.1078491211, 0.0617980957, 0.2555541992");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1343156250, 0.3661080078, 0.7310151367", \
                        "-0.0344602051, 0.1890589844, 0.5403663086", \
                        "-0.2303246094, -0.0103233887, 0.3268292969");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0805903809, -0.2515924316, -0.4433288574", \
                        "0.0324791504, -0.1374011719, -0.3205261230", \
                        "0.1333618164, -0.0323291504, -0.2155151367");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0225518066, -0.2366572754, -0.5312739746", \
                        "0.1352214844, -0.0787817383, -0.3840045898", \
                        "0.3232789062, 0.1085461914, -0.1959442383");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.3356503537;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0332856590, 0.0333388379, 0.0334613927, 0.0336376865, 0.0338487387, 0.0339824517, 0.0340242290", \
                        "0.0332437592, 0.0333044501, 0.0334070407, 0.0335851511, 0.0337907268, 0.0339369865, 0.0339909031", \
                        "0.0331503485, 0.0332092126, 0.0333364951, 0.0335234504, 0.0337182069, 0.0338532534, 0.0339135780", \
                        "0.0329557528, 0.0330168355, 0.0331314716, 0.0333147486, 0.0335160707, 0.0336580006, 0.0337160863", \
                        "0.0325777761, 0.0326413222, 0.0327476639, 0.0329265400, 0.0331326169, 0.0332823676, 0.0333360580", \
                        "0.0322120211, 0.0322764894, 0.0323967940, 0.0325823614, 0.0327859415, 0.0329320339, 0.0329954481", \
                        "0.0320577108, 0.0321162958, 0.0322308449, 0.0324137055, 0.0326247695, 0.0327801251, 0.0328494069");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0340662899, 0.0341510475, 0.0343107516, 0.0345183434, 0.0346784577, 0.0347719637, 0.0348296407", \
                        "0.0340251171, 0.0341139380, 0.0342705920, 0.0344677352, 0.0346304691, 0.0347299119, 0.0347944817", \
                        "0.0339443658, 0.0340425470, 0.0341973820, 0.0344018442, 0.0345458789, 0.0346430826, 0.0347074632", \
                        "0.0337468156, 0.0338351546, 0.0339884728, 0.0341880082, 0.0343400049, 0.0344392736, 0.0345023466", \
                        "0.0334537456, 0.0335070876, 0.0336989860, 0.0338910225, 0.0340334005, 0.0341345021, 0.0341970241", \
                        "0.0332345129, 0.0333369411, 0.0334905554, 0.0336949399, 0.0338393231, 0.0339342163, 0.0339984536", \
                        "0.0332710645, 0.0333653314, 0.0335295670, 0.0337249926, 0.0338760888, 0.0339700865, 0.0340318235");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4676460868, 0.4782269981, 0.5026182306, 0.5613863372, 0.7111338851, 1.1000154867, 2.1174679564", \
                        "0.4733861742, 0.4839631745, 0.5084077221, 0.5671507415, 0.7168999099, 1.1057684440, 2.1228894937", \
                        "0.4864805221, 0.4970684477, 0.5215051053, 0.5802433539, 0.7299926448, 1.1188766303, 2.1360037316", \
                        "0.5160786045, 0.5266578758, 0.5511033817, 0.6098468161, 0.7595928970, 1.1484705729, 2.1655941256", \
                        "0.5834033226, 0.5939807847, 0.6183812610, 0.6771481082, 0.8269030208, 1.2157801763, 2.2329006114", \
                        "0.7077567565, 0.7183295146, 0.7427590259, 0.8015138573, 0.9512792519, 1.3401703742, 2.3572995073", \
                        "0.9029846868, 0.9135912144, 0.9380592864, 0.9968167475, 1.1466075391, 1.5355545574, 2.5527569782");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0386452889, 0.0481130547, 0.0757869992, 0.1524201910, 0.3593689662, 0.9048392696, 2.3356263375", \
                        "0.0380740736, 0.0486798465, 0.0759516132, 0.1524208754, 0.3594138950, 0.9048357440, 2.3356334773", \
                        "0.0384213019, 0.0486227021, 0.0759919623, 0.1524531397, 0.3593724836, 0.9048431486, 2.3356321942", \
                        "0.0380879293, 0.0486844223, 0.0759605193, 0.1524253608, 0.3593978635, 0.9048367553, 2.3356334754", \
                        "0.0385454058, 0.0482374149, 0.0758407563, 0.1523943325, 0.3593968312, 0.9048337793, 2.3356251366", \
                        "0.0379534856, 0.0486128404, 0.0759361818, 0.1523817788, 0.3594276082, 0.9048559547, 2.3356317776", \
                        "0.0383582561, 0.0487828276, 0.0760690053, 0.1524779351, 0.3594187999, 0.9048687618, 2.3356503537");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4816697786, 0.4895686398, 0.5062677956, 0.5403186090, 0.6155679397, 0.8030921327, 1.2929869933", \
                        "0.4874143616, 0.4953866597, 0.5119964177, 0.5460636460, 0.6213076451, 0.8088364517, 1.2983869146", \
                        "0.5005082777, 0.5084003262, 0.5250179483, 0.5590924062, 0.6343397392, 0.8218639307, 1.3114143336", \
                        "0.5298558456, 0.5378396322, 0.5544339669, 0.5885062811, 0.6637491411, 0.8512746876, 1.3408230569", \
                        "0.5966150101, 0.6045299841, 0.6212509898, 0.6552808033, 0.7305165090, 0.9180461523, 1.4075935285", \
                        "0.7177504406, 0.7256144847, 0.7422662139, 0.7763337392, 0.8515746820, 1.0390856639, 1.5286250157", \
                        "0.9051477780, 0.9129980801, 0.9296635100, 0.9637291564, 1.0389663286, 1.2264686787, 1.7159992622");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0280395210, 0.0336092337, 0.0470813213, 0.0803339988, 0.1695970297, 0.4148791227, 1.0669838260", \
                        "0.0280455837, 0.0337386461, 0.0468971747, 0.0803188656, 0.1696262534, 0.4148622842, 1.0669546948", \
                        "0.0283514630, 0.0337729957, 0.0469023015, 0.0800881066, 0.1696490334, 0.4148793763, 1.0669558427", \
                        "0.0281470962, 0.0337653603, 0.0468046410, 0.0802839048, 0.1696350434, 0.4148669526, 1.0669466351", \
                        "0.0275800986, 0.0333695290, 0.0472096218, 0.0804209103, 0.1695057800, 0.4148615049, 1.0669816631", \
                        "0.0283653557, 0.0337305087, 0.0469395673, 0.0801331864, 0.1696451230, 0.4148820972, 1.0669596247", \
                        "0.0283576264, 0.0337083665, 0.0469533079, 0.0801765401, 0.1696431021, 0.4148831415, 1.0669735045");
                }
            }
        }
    }
}
