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
            capacitance : 0.0037834799;
            rise_capacitance : 0.0037834520;
            fall_capacitance : 0.0037835079;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0276562443, 0.0276019862, 0.0274599906, 0.0271553790, 0.0266276050, 0.0261760048, 0.0260650576");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0390744138, 0.0389967324, 0.0388079625, 0.0385318164, 0.0381766291, 0.0377798334, 0.0376334397");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0282110491, 0.0281546146, 0.0280107626, 0.0277079501, 0.0271849150, 0.0267256674, 0.0265911133");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0385969904, 0.0385204849, 0.0383340015, 0.0380590275, 0.0377042737, 0.0373094284, 0.0371685239");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0438693263, 0.0438122311, 0.0436615012, 0.0433368802, 0.0428007165, 0.0423798404, 0.0423276551");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0561404183, 0.0560654763, 0.0558788937, 0.0555950472, 0.0551956421, 0.0547511010, 0.0546998688");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0427778317, 0.0427239248, 0.0425820414, 0.0422644302, 0.0416562408, 0.0410926022, 0.0408658973");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0516032944, 0.0515279834, 0.0513415439, 0.0510590614, 0.0506615728, 0.0501488955, 0.0499073995");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2782725993, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3939504557, 0.8333333333, 2.5000000000");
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
                    values("0.0123352201, 0.0122820953, 0.0121945420, 0.0121041549, 0.0120196279, 0.0119977400, 0.0122308057");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0174536944, 0.0174113041, 0.0173337487, 0.0172410966, 0.0171494758, 0.0171353813, 0.0173934976");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005244619, 0.0004472288, 0.0003084379, 0.0001656587, 0.0000778835, 0.0000958439, 0.0003215017");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0050334095, 0.0049437713, 0.0048217136, 0.0047360690, 0.0047008671, 0.0047438345, 0.0049572426");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1457208496, 0.3246762695, 0.5506235840", \
                        "0.0026873535, 0.1771777344, 0.3854315918", \
                        "-0.1065943848, 0.0611100586, 0.2596524414");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1548725098, 0.3845650391, 0.7528141113", \
                        "-0.0247972168, 0.1998193848, 0.5557138184", \
                        "-0.2351491699, -0.0122831055, 0.3327227539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0847316406, -0.2588596680, -0.4576589355", \
                        "0.0353767090, -0.1335065430, -0.3233807129", \
                        "0.1403810059, -0.0232895996, -0.2107246094");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0154100098, -0.2278392090, -0.5175746094", \
                        "0.1487556641, -0.0674439453, -0.3731738281", \
                        "0.3429387207, 0.1258554687, -0.1841689453");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7272721209;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0609933534, 0.0610567588, 0.0611879792, 0.0614044887, 0.0616485628, 0.0618062210, 0.0618894961", \
                        "0.0609401265, 0.0610049847, 0.0611324037, 0.0613492653, 0.0615924974, 0.0617507740, 0.0618394844", \
                        "0.0607925864, 0.0608566191, 0.0609870603, 0.0612034522, 0.0614466923, 0.0616040541, 0.0616931049", \
                        "0.0604612315, 0.0605252500, 0.0606556857, 0.0608719408, 0.0611149777, 0.0612725542, 0.0613616874", \
                        "0.0598551922, 0.0599191932, 0.0600496354, 0.0602659348, 0.0605083751, 0.0606693946, 0.0607590216", \
                        "0.0593329390, 0.0593975126, 0.0595278589, 0.0597444073, 0.0599915536, 0.0601563857, 0.0602483567", \
                        "0.0591656703, 0.0592293557, 0.0593584632, 0.0595737351, 0.0598238893, 0.0599994236, 0.0600983830");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0468785982, 0.0469815706, 0.0471680133, 0.0473843012, 0.0475537515, 0.0476588395, 0.0477313740", \
                        "0.0468258022, 0.0469304342, 0.0471120473, 0.0473291563, 0.0474981888, 0.0476043701, 0.0476756988", \
                        "0.0466788051, 0.0467818629, 0.0469669673, 0.0471832872, 0.0473518503, 0.0474566373, 0.0475278380", \
                        "0.0463550940, 0.0464580746, 0.0466428462, 0.0468590747, 0.0470273064, 0.0471316919, 0.0472024888", \
                        "0.0458127284, 0.0459158486, 0.0461006657, 0.0463158972, 0.0464835029, 0.0465879528, 0.0466588154", \
                        "0.0453862985, 0.0454894759, 0.0456742301, 0.0458886422, 0.0460543884, 0.0461594263, 0.0462314496", \
                        "0.0453271880, 0.0454305927, 0.0456147911, 0.0458281133, 0.0459901762, 0.0460944666, 0.0461673134");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4914693746, 0.5040654934, 0.5331420756, 0.6032687823, 0.7798344833, 1.2343551548, 2.4225973080", \
                        "0.4972580546, 0.5098297067, 0.5389365499, 0.6090519168, 0.7855873780, 1.2401140324, 2.4279404442", \
                        "0.5103413348, 0.5229178531, 0.5520110776, 0.6221261949, 0.7986647243, 1.2531949846, 2.4410207970", \
                        "0.5401778418, 0.5527499393, 0.5818564947, 0.6519698193, 0.8285036721, 1.2830298866, 2.4708546336", \
                        "0.6082229506, 0.6208204408, 0.6499003687, 0.7200263408, 0.8965974475, 1.3511299444, 2.5389564083", \
                        "0.7347309716, 0.7473230016, 0.7764198833, 0.8465476567, 1.0231375812, 1.4777154327, 2.6655618839", \
                        "0.9291915781, 0.9417748936, 0.9708994323, 1.0410215473, 1.2176452380, 1.6723511234, 2.8602739864");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0448427077, 0.0569078263, 0.0901209900, 0.1811241884, 0.4228668170, 1.0581790688, 2.7272719260", \
                        "0.0450432913, 0.0571443789, 0.0902970943, 0.1812062825, 0.4228574030, 1.0581724824, 2.7272624181", \
                        "0.0450125366, 0.0572071033, 0.0901819017, 0.1811989122, 0.4228710230, 1.0581797585, 2.7272673399", \
                        "0.0450466722, 0.0571420693, 0.0903004347, 0.1812064367, 0.4228570873, 1.0581721080, 2.7272653821", \
                        "0.0448264636, 0.0568884116, 0.0901464247, 0.1811235514, 0.4228679106, 1.0581795539, 2.7272721209", \
                        "0.0447332546, 0.0568443680, 0.0902013860, 0.1811061546, 0.4228602574, 1.0581773154, 2.7272717579", \
                        "0.0450780629, 0.0570840332, 0.0903641956, 0.1812089777, 0.4228696068, 1.0581793949, 2.7272687092");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5217051561, 0.5307492836, 0.5493885713, 0.5870569066, 0.6699168639, 0.8750123104, 1.4095194498", \
                        "0.5274699658, 0.5365788496, 0.5552222996, 0.5928506262, 0.6757094546, 0.8808108397, 1.4153191253", \
                        "0.5406333567, 0.5497283145, 0.5683139457, 0.6059504437, 0.6888049462, 0.8939113249, 1.4284182173", \
                        "0.5703082811, 0.5794190157, 0.5980637601, 0.6356926235, 0.7185526884, 0.9236558930, 1.4581657540", \
                        "0.6381363794, 0.6471960324, 0.6658445627, 0.7035154355, 0.7863754753, 0.9914721791, 1.5259863228", \
                        "0.7632347835, 0.7723363820, 0.7910013566, 0.8286616691, 0.9115156711, 1.1166104288, 1.6511232741", \
                        "0.9547081754, 0.9637397214, 0.9823612839, 1.0200246037, 1.1028734338, 1.3079880054, 1.8425097987");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0331865003, 0.0392665210, 0.0536182586, 0.0905427501, 0.1902343673, 0.4618049894, 1.1840850534", \
                        "0.0329655604, 0.0389002643, 0.0537015218, 0.0908312820, 0.1902701875, 0.4617882927, 1.1840902836", \
                        "0.0332170656, 0.0387979658, 0.0537217022, 0.0907637652, 0.1902105589, 0.4618065974, 1.1840975162", \
                        "0.0329731271, 0.0389029135, 0.0537067009, 0.0908346591, 0.1902756386, 0.4617948653, 1.1840943096", \
                        "0.0331416291, 0.0393110913, 0.0536089691, 0.0906041605, 0.1902589687, 0.4618122084, 1.1840995462", \
                        "0.0329768146, 0.0393293519, 0.0534850323, 0.0907718131, 0.1903002364, 0.4617967274, 1.1840908268", \
                        "0.0333074498, 0.0391587292, 0.0536394392, 0.0906510030, 0.1902149386, 0.4618533923, 1.1841238861");
                }
            }
        }
    }
}
