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
        area : 38.787200000;
        cell_leakage_power : 5.9905173266;
        leakage_power () {
            value : 6.5949778971;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.5052573933;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 4.4811899969;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 5.3914682496;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 5.3825503166;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 6.5910096936;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 5.3846120451;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 6.5930730209;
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
            capacitance : 0.0021193983;
            rise_capacitance : 0.0021194216;
            fall_capacitance : 0.0021193749;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0277097385, 0.0276907446, 0.0276318313, 0.0274447581, 0.0270823552, 0.0267363724, 0.0266311616");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0343935646, 0.0343377652, 0.0342088269, 0.0340325271, 0.0338402096, 0.0336098020, 0.0335375790");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0282605716, 0.0282403856, 0.0281800284, 0.0279922903, 0.0276311138, 0.0272769724, 0.0271496390");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0339166033, 0.0338618467, 0.0337346955, 0.0335602797, 0.0333705530, 0.0331434984, 0.0330782220");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0442449530, 0.0442247562, 0.0441598261, 0.0439523569, 0.0435770991, 0.0432466851, 0.0431881007");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0539982598, 0.0539429128, 0.0538143494, 0.0536326919, 0.0534083797, 0.0530670750, 0.0530768393");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0429289373, 0.0429091351, 0.0428465987, 0.0426309679, 0.0421795936, 0.0417297126, 0.0415180966");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0476904393, 0.0476356414, 0.0475081226, 0.0473303789, 0.0471192613, 0.0468063266, 0.0467781261");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2493975993, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.6260504557, 0.8671039632, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018675354;
            rise_capacitance : 0.0018676355;
            fall_capacitance : 0.0018674353;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0122185841, 0.0121642080, 0.0120772843, 0.0119858839, 0.0119005712, 0.0118792213, 0.0121131331");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175656769, 0.0175224012, 0.0174434527, 0.0173497371, 0.0172581712, 0.0172482204, 0.0175107346");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005910762, 0.0005143520, 0.0003759070, 0.0002329863, 0.0001451337, 0.0001630189, 0.0003881768");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049668335, 0.0048773684, 0.0047548417, 0.0046684319, 0.0046328110, 0.0046754899, 0.0048883054");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1549708496, 0.3336262695, 0.5589735840", \
                        "0.0255373535, 0.2006777344, 0.4096315918", \
                        "-0.0541693848, 0.1143600586, 0.3147024414");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1491225098, 0.3783150391, 0.7473641113", \
                        "-0.0136222168, 0.2096693848, 0.5645638184", \
                        "-0.1906991699, 0.0307918945, 0.3742977539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0859816406, -0.2666596680, -0.4658839355", \
                        "0.0145017090, -0.1552065430, -0.3456057129", \
                        "0.0914560059, -0.0727895996, -0.2611996094");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0163600098, -0.2250392090, -0.5113496094", \
                        "0.1385056641, -0.0760939453, -0.3779738281", \
                        "0.3061887207, 0.0896054687, -0.2166689453");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7271756878;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0613232696, 0.0613889383, 0.0615223240, 0.0617420864, 0.0619877081, 0.0621477216, 0.0622356410", \
                        "0.0613021524, 0.0613691252, 0.0615024572, 0.0617221650, 0.0619677761, 0.0621273438, 0.0622181927", \
                        "0.0612372266, 0.0613029496, 0.0614361879, 0.0616556704, 0.0619013933, 0.0620611045, 0.0621521613", \
                        "0.0610082379, 0.0610740680, 0.0612077515, 0.0614270423, 0.0616724696, 0.0618327078, 0.0619239993", \
                        "0.0605602223, 0.0606263091, 0.0607610351, 0.0609802367, 0.0612255613, 0.0613888031, 0.0614805598", \
                        "0.0601427538, 0.0602088157, 0.0603421202, 0.0605611652, 0.0608096886, 0.0609767450, 0.0610712196", \
                        "0.0599785702, 0.0600435424, 0.0601754781, 0.0603931107, 0.0606438158, 0.0608195972, 0.0609200721");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0472559699, 0.0473578147, 0.0475414938, 0.0477573674, 0.0479273251, 0.0480364722, 0.0481116356", \
                        "0.0472375693, 0.0473403524, 0.0475227965, 0.0477387419, 0.0479084836, 0.0480175742, 0.0480926539", \
                        "0.0471751903, 0.0472779087, 0.0474615416, 0.0476771849, 0.0478466004, 0.0479551862, 0.0480300164", \
                        "0.0469701657, 0.0470726181, 0.0472559079, 0.0474712930, 0.0476401676, 0.0477484154, 0.0478231529", \
                        "0.0465917108, 0.0466938106, 0.0468775288, 0.0470920124, 0.0472597984, 0.0473675146, 0.0474422237", \
                        "0.0462584353, 0.0463596177, 0.0465427971, 0.0467566645, 0.0469223441, 0.0470297079, 0.0471046377", \
                        "0.0461935376, 0.0462953962, 0.0464774707, 0.0466899164, 0.0468519663, 0.0469573994, 0.0470324034");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4858270449, 0.4984373529, 0.5275700101, 0.5977944903, 0.7744695519, 1.2289275416, 2.4170359167", \
                        "0.4914199539, 0.5040496223, 0.5331741802, 0.6034077035, 0.7801064309, 1.2345543827, 2.4223406754", \
                        "0.5042998470, 0.5169133171, 0.5460518907, 0.6162782233, 0.7929640286, 1.2474142594, 2.4351992869", \
                        "0.5333019440, 0.5459227044, 0.5750571166, 0.6452850225, 0.8219734928, 1.2764237799, 2.4642064726", \
                        "0.5978950696, 0.6105299426, 0.6396537554, 0.7098877568, 0.8865901414, 1.3410530503, 2.5288338615", \
                        "0.7115142325, 0.7241338772, 0.7532773177, 0.8235047969, 1.0002015161, 1.4547112104, 2.6425120537", \
                        "0.8785435353, 0.8911710871, 0.9203180948, 0.9905483413, 1.1672818523, 1.6219062266, 2.8097864269");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0450010648, 0.0571421895, 0.0902828698, 0.1814207757, 0.4229651397, 1.0580694721, 2.7271745979", \
                        "0.0446069718, 0.0568065823, 0.0902053955, 0.1813190502, 0.4229658928, 1.0580749131, 2.7271756878", \
                        "0.0449086858, 0.0569521318, 0.0903116450, 0.1813818324, 0.4229330961, 1.0580654113, 2.7271746745", \
                        "0.0447496788, 0.0568934277, 0.0902706979, 0.1813408381, 0.4229515803, 1.0580712274, 2.7271754557", \
                        "0.0447336413, 0.0567924414, 0.0901830670, 0.1813340019, 0.4229654750, 1.0580752488, 2.7271754285", \
                        "0.0450209572, 0.0570004306, 0.0903467792, 0.1813970089, 0.4229297760, 1.0580573308, 2.7271734635", \
                        "0.0451082922, 0.0571376712, 0.0903703565, 0.1814093689, 0.4229448590, 1.0580697789, 2.7271711710");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5485271784, 0.5576264931, 0.5762865551, 0.6139508973, 0.6968368775, 0.9019271887, 1.4364262002", \
                        "0.5543341545, 0.5633543588, 0.5819507323, 0.6196188303, 0.7025020654, 0.9075994826, 1.4420948774", \
                        "0.5670890553, 0.5761473870, 0.5947949878, 0.6324771932, 0.7153639109, 0.9204537732, 1.4549530109", \
                        "0.5958814053, 0.6049208551, 0.6235527855, 0.6612330983, 0.7441200523, 0.9492148917, 1.4837129661", \
                        "0.6596481037, 0.6686767608, 0.6872978098, 0.7249745871, 0.8078588322, 1.0129557936, 1.5474518538", \
                        "0.7710687011, 0.7801864922, 0.7988445791, 0.8364925969, 0.9193732739, 1.1244690545, 1.6589620547", \
                        "0.9349958038, 0.9440232000, 0.9626388921, 1.0003164468, 1.0831951560, 1.2882999950, 1.8228007144");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0329179771, 0.0393116185, 0.0536115870, 0.0908601971, 0.1903384201, 0.4617547908, 1.1840015097", \
                        "0.0333335076, 0.0391145856, 0.0537017350, 0.0907273307, 0.1902087251, 0.4617885636, 1.1840232260", \
                        "0.0331887661, 0.0393692146, 0.0536591754, 0.0906664329, 0.1903014039, 0.4617839452, 1.1840192009", \
                        "0.0332983421, 0.0392943572, 0.0536945242, 0.0906121239, 0.1902717803, 0.4617931092, 1.1840246581", \
                        "0.0333344344, 0.0392354300, 0.0536899441, 0.0906612390, 0.1902522500, 0.4617974173, 1.1840268378", \
                        "0.0329555400, 0.0391183087, 0.0537462236, 0.0909066918, 0.1903443766, 0.4617745584, 1.1840175191", \
                        "0.0333746181, 0.0391803306, 0.0537243236, 0.0907433513, 0.1902481441, 0.4618285926, 1.1840434382");
                }
            }
        }
    }
}
