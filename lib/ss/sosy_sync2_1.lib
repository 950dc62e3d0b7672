library ("sosy_sync2_1__ss_100C_1v60") {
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

    cell ("sosy_sync2_1") {
        area : 40.038400000;
        cell_leakage_power : 5.9913803696;
        leakage_power () {
            value : 6.5932779236;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.5035561764;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 4.4794891352;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 5.3897677432;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 5.3859759319;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 6.5944369965;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 5.3880388151;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 6.5965002349;
            when : "CLK&D&Q";
        }
        ff ("IQ1","IQ1_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "IQ1";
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
            capacitance : 0.0037249334;
            rise_capacitance : 0.0037249063;
            fall_capacitance : 0.0037249606;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0276897958, 0.0276360744, 0.0274963752, 0.0271948142, 0.0266714853, 0.0262241831, 0.0261161630");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0389762576, 0.0389002531, 0.0387152723, 0.0384437934, 0.0380930287, 0.0376996138, 0.0375554466");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0282447413, 0.0281888546, 0.0280472912, 0.0277474772, 0.0272288352, 0.0267738706, 0.0266422777");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0384987014, 0.0384239276, 0.0382410086, 0.0379709419, 0.0376206392, 0.0372291830, 0.0370905014");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0439031978, 0.0438465394, 0.0436982114, 0.0433766041, 0.0428449561, 0.0424282832, 0.0423789692");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0560419682, 0.0559686319, 0.0557858912, 0.0555067479, 0.0551116783, 0.0546707968, 0.0546218212");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0428114258, 0.0427581280, 0.0426185114, 0.0423037520, 0.0416999814, 0.0411407852, 0.0409170526");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0515050240, 0.0514315113, 0.0512481839, 0.0509707897, 0.0505778009, 0.0500685455, 0.0498293943");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2784225993, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3937504557, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018551546;
            rise_capacitance : 0.0018552622;
            fall_capacitance : 0.0018550470;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0123351794, 0.0122820815, 0.0121945305, 0.0121041447, 0.0120196243, 0.0119977368, 0.0122308042");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0174536861, 0.0174112923, 0.0173337409, 0.0172410929, 0.0171494743, 0.0171353814, 0.0173934992");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005244501, 0.0004472192, 0.0003084307, 0.0001656524, 0.0000778787, 0.0000958402, 0.0003214994");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0050334130, 0.0049437687, 0.0048217118, 0.0047360682, 0.0047008665, 0.0047438341, 0.0049572424");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1459708496, 0.3249512695, 0.5508735840", \
                        "0.0033373535, 0.1775277344, 0.3857565918", \
                        "-0.1062193848, 0.0615100586, 0.2600524414");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1552225098, 0.3848900391, 0.7531141113", \
                        "-0.0244972168, 0.2000693848, 0.5560138184", \
                        "-0.2347991699, -0.0119081055, 0.3330727539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0849816406, -0.2590846680, -0.4578839355", \
                        "0.0350767090, -0.1338065430, -0.3236807129", \
                        "0.1399810059, -0.0236895996, -0.2111246094");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0159100098, -0.2280892090, -0.5177496094", \
                        "0.1485056641, -0.0676689453, -0.3734238281", \
                        "0.3425887207, 0.1255054687, -0.1844689453");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7272721967;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0610272758, 0.0610906133, 0.0612218260, 0.0614383508, 0.0616824562, 0.0618400913, 0.0619237771", \
                        "0.0609748306, 0.0610399539, 0.0611658398, 0.0613829308, 0.0616264274, 0.0617851293, 0.0618736922", \
                        "0.0608291664, 0.0608931949, 0.0610236763, 0.0612400523, 0.0614833236, 0.0616406282, 0.0617300887", \
                        "0.0605006968, 0.0605647324, 0.0606950109, 0.0609110176, 0.0611545157, 0.0613120673, 0.0614011969", \
                        "0.0598990570, 0.0599630641, 0.0600935344, 0.0603098345, 0.0605522664, 0.0607133206, 0.0608029597", \
                        "0.0593811031, 0.0594459034, 0.0595761493, 0.0597926930, 0.0600398442, 0.0602046750, 0.0602965975", \
                        "0.0592167302, 0.0592805515, 0.0594093869, 0.0596246534, 0.0598751262, 0.0600506480, 0.0601496068");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0469124651, 0.0470154405, 0.0472018621, 0.0474182053, 0.0475877139, 0.0476928237, 0.0477653726", \
                        "0.0468604828, 0.0469654224, 0.0471458788, 0.0473630621, 0.0475321601, 0.0476388005, 0.0477100261", \
                        "0.0467154164, 0.0468185310, 0.0470036072, 0.0472199566, 0.0473885439, 0.0474933602, 0.0475645834", \
                        "0.0463947707, 0.0464977599, 0.0466825415, 0.0468988105, 0.0470670872, 0.0471715170, 0.0472422421", \
                        "0.0458572064, 0.0459600157, 0.0461448752, 0.0463601186, 0.0465277616, 0.0466322344, 0.0467030907", \
                        "0.0454347367, 0.0455378514, 0.0457225703, 0.0459371198, 0.0461028261, 0.0462079009, 0.0462799500", \
                        "0.0453784129, 0.0454818264, 0.0456660442, 0.0458793619, 0.0460414476, 0.0461457486, 0.0462185899");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4911956034, 0.5037888057, 0.5328714349, 0.6029972889, 0.7795613557, 1.2340807799, 2.4223229961", \
                        "0.4969898591, 0.5095607674, 0.5386635603, 0.6087801603, 0.7853167219, 1.2398442700, 2.4276706410", \
                        "0.5100777138, 0.5226564692, 0.5517480351, 0.6218632351, 0.7984038320, 1.2529330710, 2.4407589707", \
                        "0.5399288311, 0.5525008802, 0.5816049372, 0.6517157861, 0.8282525905, 1.2827794893, 2.4706042089", \
                        "0.6079722087, 0.6205664606, 0.6496525464, 0.7197779342, 0.8963472046, 1.3508790770, 2.5387060565", \
                        "0.7344193011, 0.7470092918, 0.7761103481, 0.8462370355, 1.0228249761, 1.4774021284, 2.6652493025", \
                        "0.9288115767, 0.9413946780, 0.9705163912, 1.0406372521, 1.2172614911, 1.6719680666, 2.8598905910");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0447912280, 0.0568558006, 0.0901481104, 0.1811156649, 0.4228644406, 1.0581785242, 2.7272720805", \
                        "0.0450396090, 0.0571653630, 0.0902860140, 0.1812069961, 0.4228599997, 1.0581740126, 2.7272597663", \
                        "0.0450254144, 0.0571986244, 0.0901591472, 0.1811950968, 0.4228718467, 1.0581801912, 2.7272683406", \
                        "0.0450443342, 0.0571624169, 0.0902907673, 0.1812072787, 0.4228595536, 1.0581735519, 2.7272632260", \
                        "0.0447760607, 0.0568386395, 0.0901701463, 0.1811152655, 0.4228654451, 1.0581790150, 2.7272721967", \
                        "0.0446536026, 0.0568780208, 0.0902261093, 0.1811061391, 0.4228566012, 1.0581764344, 2.7272717926", \
                        "0.0450944767, 0.0571358754, 0.0903594208, 0.1812136184, 0.4228737884, 1.0581813264, 2.7272682046");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5214334594, 0.5304840896, 0.5491274873, 0.5867966142, 0.6696568436, 0.8747513757, 1.4092587641", \
                        "0.5272193539, 0.5363278706, 0.5549679222, 0.5925932014, 0.6754513125, 0.8805538873, 1.4150626284", \
                        "0.5403920188, 0.5494839852, 0.5680589206, 0.6057004294, 0.6885558880, 0.8936612954, 1.4281686240", \
                        "0.5700758629, 0.5791862920, 0.5978278978, 0.6354539154, 0.7183133271, 0.9234176789, 1.4579271287", \
                        "0.6378897101, 0.6469510601, 0.6656027586, 0.7032735208, 0.7861336974, 0.9912295890, 1.5257444066", \
                        "0.7629271427, 0.7720323644, 0.7906970896, 0.8283546935, 0.9112086776, 1.1163043173, 1.6508163472", \
                        "0.9543079426, 0.9633483864, 0.9819804034, 1.0196470070, 1.1024964573, 1.3076095405, 1.8421317794");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0331582810, 0.0392861641, 0.0536083397, 0.0905736754, 0.1902429335, 0.4618035875, 1.1840849569", \
                        "0.0330078568, 0.0388292848, 0.0537112836, 0.0908279394, 0.1902644535, 0.4617911556, 1.1840922125", \
                        "0.0332351034, 0.0388437977, 0.0537126617, 0.0907476780, 0.1901996986, 0.4618077676, 1.1840984520", \
                        "0.0330122724, 0.0388370203, 0.0537157018, 0.0908315492, 0.1902703109, 0.4617975182, 1.1840956901", \
                        "0.0331047806, 0.0393227683, 0.0535909340, 0.0906299824, 0.1902656558, 0.4618104566, 1.1840988560", \
                        "0.0329402601, 0.0393102267, 0.0535222150, 0.0907894514, 0.1903022845, 0.4617927137, 1.1840889962", \
                        "0.0332954915, 0.0392126275, 0.0536536334, 0.0906089307, 0.1902325644, 0.4618527980, 1.1841236401");
                }
            }
        }
    }
}
