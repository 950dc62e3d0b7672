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
        cell_leakage_power : 5.9913903172;
        leakage_power () {
            value : 6.5932871607;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.5035664793;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 4.4794992604;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 5.3897773356;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 5.3859862348;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 6.5944472993;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 5.3880487627;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 6.5965100049;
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
                    values("0.0277016783, 0.0276491828, 0.0275061908, 0.0272018287, 0.0266746656, 0.0262227040, 0.0261092146");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0390852130, 0.0390077028, 0.0388182105, 0.0385426412, 0.0381854599, 0.0377872251, 0.0376402400");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0282878677, 0.0282330661, 0.0280878886, 0.0277852310, 0.0272637825, 0.0268091163, 0.0266828411");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0386019117, 0.0385259818, 0.0383393819, 0.0380662740, 0.0377112601, 0.0373167733, 0.0371747521");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0439804418, 0.0439270531, 0.0437791021, 0.0434624390, 0.0429432048, 0.0425540311, 0.0425458479");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0562281937, 0.0561542543, 0.0559691684, 0.0556910283, 0.0552995208, 0.0548732895, 0.0548535023");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0428747612, 0.0428240674, 0.0426842322, 0.0423736417, 0.0417805308, 0.0412458069, 0.0410606144");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0516644982, 0.0515911202, 0.0514073930, 0.0511328082, 0.0507476026, 0.0502586964, 0.0500538220");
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
                    values("0.0123352239, 0.0122820953, 0.0121945420, 0.0121041549, 0.0120196279, 0.0119977400, 0.0122308057");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0174536945, 0.0174113041, 0.0173337487, 0.0172410966, 0.0171494758, 0.0171353813, 0.0173934976");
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
                    values("0.1457208496, 0.3251262695, 0.5513735840", \
                        "0.0047373535, 0.1792777344, 0.3874315918", \
                        "-0.1019443848, 0.0658600586, 0.2642024414");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1548725098, 0.3845650391, 0.7528141113", \
                        "-0.0236972168, 0.2008193848, 0.5569638184", \
                        "-0.2308991699, -0.0081331055, 0.3368727539");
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
                    values("-0.0154100098, -0.2266392090, -0.5162246094", \
                        "0.1487556641, -0.0674439453, -0.3728738281", \
                        "0.3429387207, 0.1258554687, -0.1841689453");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7272716360;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0611505263, 0.0610558983, 0.0612081400, 0.0614598185, 0.0617484196, 0.0619623130, 0.0621177338", \
                        "0.0608635198, 0.0610046214, 0.0611567899, 0.0614081832, 0.0616963886, 0.0619097852, 0.0620654970", \
                        "0.0607282527, 0.0608586225, 0.0610110371, 0.0612620849, 0.0615506537, 0.0617640008, 0.0619204043", \
                        "0.0604205820, 0.0605306288, 0.0606827089, 0.0609339745, 0.0612221002, 0.0614356452, 0.0615917031", \
                        "0.0598587115, 0.0599309140, 0.0600828379, 0.0603342602, 0.0606230418, 0.0608373290, 0.0609936012", \
                        "0.0594071311, 0.0594201787, 0.0595718454, 0.0598226775, 0.0601120060, 0.0603288312, 0.0604852841", \
                        "0.0593233422, 0.0592631196, 0.0594130787, 0.0596617389, 0.0599514017, 0.0601741208, 0.0603326289");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0469363248, 0.0469884397, 0.0471724983, 0.0473852249, 0.0475475958, 0.0476483019, 0.0477184852", \
                        "0.0468331111, 0.0469369745, 0.0471208611, 0.0473336755, 0.0474962181, 0.0475969260, 0.0476653690", \
                        "0.0466869490, 0.0467909885, 0.0469747099, 0.0471873530, 0.0473498632, 0.0474505094, 0.0475189981", \
                        "0.0463659441, 0.0464697843, 0.0466534858, 0.0468660566, 0.0470284581, 0.0471290184, 0.0471974224", \
                        "0.0458308028, 0.0459330166, 0.0461167343, 0.0463285979, 0.0464903762, 0.0465913332, 0.0466601330", \
                        "0.0454215952, 0.0455157901, 0.0456992756, 0.0459104516, 0.0460708030, 0.0461725861, 0.0462423795", \
                        "0.0453970947, 0.0454666223, 0.0456500706, 0.0458607574, 0.0460184178, 0.0461202930, 0.0461912436");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4914777748, 0.5040826072, 0.5331790102, 0.6033562618, 0.7800352360, 1.2347588055, 2.4228472476", \
                        "0.4972659505, 0.5098456081, 0.5389730809, 0.6091394139, 0.7857899035, 1.2405179768, 2.4286076403", \
                        "0.5103485421, 0.5229333441, 0.5520481823, 0.6222153241, 0.7988670933, 1.2536000888, 2.4416906684", \
                        "0.5401834188, 0.5527639189, 0.5818921780, 0.6520578405, 0.8287077933, 1.2834376364, 2.4715295230", \
                        "0.6082271111, 0.6208331674, 0.6499339557, 0.7201107604, 0.8967923449, 1.3515232753, 2.5396169629", \
                        "0.7347345329, 0.7473342280, 0.7764482698, 0.8466180418, 1.0233007150, 1.4780524328, 2.6661485468", \
                        "0.9291944952, 0.9417820138, 0.9709173667, 1.0410654833, 1.2177473979, 1.6725690297, 2.8606780886");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0448453144, 0.0569122610, 0.0901188392, 0.1811275327, 0.4228665190, 1.0581791156, 2.7272715825", \
                        "0.0450442524, 0.0571442829, 0.0902999156, 0.1812065897, 0.4228538796, 1.0581688486, 2.7272654730", \
                        "0.0450131575, 0.0572087110, 0.0901865676, 0.1812008739, 0.4228688348, 1.0581783034, 2.7272668021", \
                        "0.0450475385, 0.0571420152, 0.0903031047, 0.1812067240, 0.4228536159, 1.0581684474, 2.7272667395", \
                        "0.0448282548, 0.0568920282, 0.0901446492, 0.1811270576, 0.4228683159, 1.0581797453, 2.7272716360", \
                        "0.0447351458, 0.0568441555, 0.0902004322, 0.1811097196, 0.4228612870, 1.0581777617, 2.7272714824", \
                        "0.0450786717, 0.0570840070, 0.0903654423, 0.1812091517, 0.4228678692, 1.0581805708, 2.7272691333");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5216920604, 0.5307371313, 0.5493752643, 0.5870360136, 0.6698645619, 0.8748596056, 1.4091881221", \
                        "0.5274578010, 0.5365672971, 0.5552092760, 0.5928299610, 0.6756576744, 0.8806602868, 1.4149913424", \
                        "0.5406210411, 0.5497167501, 0.5683006721, 0.6059303672, 0.6887550339, 0.8937641299, 1.4280967834", \
                        "0.5702963368, 0.5794076643, 0.5980511297, 0.6356730876, 0.7185040978, 0.9235127910, 1.4578503450", \
                        "0.6381239440, 0.6471844252, 0.6658321138, 0.7034968207, 0.7863298370, 0.9913356288, 1.5256832914", \
                        "0.7632231722, 0.7723255083, 0.7909898077, 0.8286451462, 0.9114761399, 1.1164896475, 1.6508461704", \
                        "0.9546964230, 0.9637286164, 0.9823500112, 1.0200097822, 1.1028405750, 1.3078865682, 1.8422689467");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0331847669, 0.0392646398, 0.0536105543, 0.0905345824, 0.1902037586, 0.4617197097, 1.1839959140", \
                        "0.0329673133, 0.0388943531, 0.0536954999, 0.0908201250, 0.1902367380, 0.4617067178, 1.1840098915", \
                        "0.0332177287, 0.0387960821, 0.0537151559, 0.0907525004, 0.1901768515, 0.4617256987, 1.1840170853", \
                        "0.0329748378, 0.0388972489, 0.0537011725, 0.0908247847, 0.1902443779, 0.4617173239, 1.1840165832", \
                        "0.0331395714, 0.0393093215, 0.0536020937, 0.0905972509, 0.1902324378, 0.4617358146, 1.1840210920", \
                        "0.0329752165, 0.0393266715, 0.0534814397, 0.0907649900, 0.1902757545, 0.4617261968, 1.1840180694", \
                        "0.0333068448, 0.0391585520, 0.0536345359, 0.0906434656, 0.1901967151, 0.4617953470, 1.1840611916");
                }
            }
        }
    }
}
