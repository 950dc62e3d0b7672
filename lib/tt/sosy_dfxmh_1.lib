library ("sosy_dfxmh_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    default_operating_conditions : "tt_025C_1v80";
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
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
        cell_leakage_power : 0.5192616444;
        leakage_power () {
            value : 0.6029959938;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.8112054748;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2273789912;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.4354691943;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.4354421186;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.5965033617;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.4420781003;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.6030199205;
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
            capacitance : 0.0018737005;
            rise_capacitance : 0.0018737575;
            fall_capacitance : 0.0018736435;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0193527633, 0.0192952738, 0.0191511250, 0.0188458321, 0.0185227451, 0.0184555171, 0.0190439257");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0262656091, 0.0261812782, 0.0259916683, 0.0257799601, 0.0255490799, 0.0255255394, 0.0261130852");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0193767734, 0.0193189567, 0.0191746626, 0.0188722132, 0.0185491609, 0.0184721841, 0.0190449766");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0262558061, 0.0261726297, 0.0259848126, 0.0257749535, 0.0255484849, 0.0255312126, 0.0261257818");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1626641520, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2433458171, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019152905;
            rise_capacitance : 0.0019153600;
            fall_capacitance : 0.0019152210;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0149973264, 0.0149209153, 0.0148070027, 0.0147202054, 0.0146801705, 0.0149306093, 0.0159620457");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218590727, 0.0217992701, 0.0216583022, 0.0215336471, 0.0214973536, 0.0218473330, 0.0230527197");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004811539, 0.0003644448, 0.0001769385, 0.0000408750, 0.0000513297, 0.0003689305, 0.0014360935");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059765864, 0.0058538079, 0.0057166573, 0.0056723031, 0.0057471618, 0.0060834679, 0.0070879310");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0876923828, 0.2054562500, 0.2911342285", \
                        "0.0130749023, 0.1212260742, 0.1916076660", \
                        "0.0088164062, 0.1131833984, 0.1780020020");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0886136230, 0.2979954102, 0.5868183594", \
                        "-0.0180185547, 0.1830020996, 0.4657884277", \
                        "-0.0901822266, 0.1059007812, 0.3824365234");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0504199707, -0.1583919922, -0.2213624512", \
                        "0.0056518555, -0.0968292480, -0.1541412109", \
                        "0.0046235840, -0.0959819824, -0.1528582520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0172937988, -0.2034413574, -0.4333279785", \
                        "0.0897851074, -0.0974497070, -0.3408289063", \
                        "0.1561782227, -0.0254604980, -0.2680936523");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0585469234;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0412377851, 0.0413144163, 0.0414741292, 0.0417526750, 0.0420740682, 0.0422571260, 0.0420958811", \
                        "0.0411776327, 0.0412540924, 0.0414151392, 0.0416749788, 0.0420138363, 0.0421969103, 0.0420382001", \
                        "0.0410329730, 0.0411141597, 0.0412757743, 0.0415538985, 0.0418758960, 0.0420602654, 0.0419026692", \
                        "0.0406881102, 0.0407639868, 0.0409273836, 0.0412060743, 0.0415273768, 0.0417139038, 0.0415613438", \
                        "0.0402619749, 0.0403389463, 0.0404995124, 0.0407772658, 0.0411013357, 0.0412924152, 0.0411531760", \
                        "0.0400900588, 0.0401656429, 0.0403268095, 0.0406025039, 0.0409240310, 0.0411268737, 0.0410268017", \
                        "0.0405630497, 0.0406376417, 0.0407961017, 0.0410657684, 0.0413851337, 0.0416043563, 0.0415868890");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0433369915, 0.0434548058, 0.0436780513, 0.0439435916, 0.0441472667, 0.0442640246, 0.0443374781", \
                        "0.0432720365, 0.0433964194, 0.0436140302, 0.0438625810, 0.0440862628, 0.0442030206, 0.0442749468", \
                        "0.0430918252, 0.0432206469, 0.0434444153, 0.0437126282, 0.0439161969, 0.0440327578, 0.0441044265", \
                        "0.0427453444, 0.0428693652, 0.0430995981, 0.0433704304, 0.0435740486, 0.0436898779, 0.0437622403", \
                        "0.0424238662, 0.0425540241, 0.0427844903, 0.0430584961, 0.0432618215, 0.0433775813, 0.0434493584", \
                        "0.0424217826, 0.0425476566, 0.0427809545, 0.0430530208, 0.0432538919, 0.0433690164, 0.0434410771", \
                        "0.0431453534, 0.0432715056, 0.0435024248, 0.0437726594, 0.0439671809, 0.0440790858, 0.0441505875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2996133688, 0.3087330131, 0.3297945107, 0.3810680360, 0.5114844281, 0.8488651634, 1.7308224014", \
                        "0.3043781765, 0.3134518553, 0.3345142850, 0.3858872883, 0.5162473898, 0.8536229147, 1.7355814350", \
                        "0.3156283052, 0.3247429687, 0.3458072026, 0.3970790947, 0.5274946058, 0.8648760219, 1.7468328558", \
                        "0.3409110938, 0.3500146508, 0.3710731525, 0.4223499069, 0.5527586178, 0.8901368899, 1.7720970377", \
                        "0.3876229485, 0.3967421023, 0.4178088633, 0.4690776549, 0.5995022075, 0.9369054374, 1.8188748895", \
                        "0.4519643206, 0.4610665149, 0.4821298233, 0.5334233641, 0.6638629967, 1.0012867140, 1.8832848608", \
                        "0.5264715456, 0.5355387491, 0.5566143760, 0.6078812205, 0.7383028717, 1.0757868139, 1.9578493336");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0318565245, 0.0408583624, 0.0653643297, 0.1336969593, 0.3165383744, 0.7972686038, 2.0585345471", \
                        "0.0320550006, 0.0403720678, 0.0653505933, 0.1336922398, 0.3165133272, 0.7972544730, 2.0585377193", \
                        "0.0318731819, 0.0408507199, 0.0653677137, 0.1336979109, 0.3165375295, 0.7972692723, 2.0585345646", \
                        "0.0312919163, 0.0409645307, 0.0651506612, 0.1336262149, 0.3165505853, 0.7972696304, 2.0585336768", \
                        "0.0320443232, 0.0406968354, 0.0653876216, 0.1337116151, 0.3165211476, 0.7972651547, 2.0585397335", \
                        "0.0321515863, 0.0402485550, 0.0653621751, 0.1336681737, 0.3165519466, 0.7972731817, 2.0585342986", \
                        "0.0319721305, 0.0407602411, 0.0653719985, 0.1336769521, 0.3165483554, 0.7972828446, 2.0585469234");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3332279389, 0.3396841570, 0.3531398482, 0.3795992893, 0.4366139189, 0.5753972687, 0.9360514253", \
                        "0.3378968512, 0.3446201127, 0.3578745175, 0.3844502883, 0.4413899038, 0.5801775329, 0.9408288092", \
                        "0.3490501645, 0.3555024445, 0.3689515686, 0.3954131805, 0.4524254504, 0.5912085930, 0.9518595756", \
                        "0.3737481335, 0.3803726890, 0.3937283105, 0.4202526430, 0.4772444528, 0.6160319283, 0.9766833440", \
                        "0.4188250333, 0.4253690861, 0.4387772287, 0.4652728996, 0.5222746102, 0.6610495312, 1.0216986778", \
                        "0.4800163637, 0.4866172044, 0.4999988395, 0.5265149533, 0.5835107014, 0.7222898465, 1.0829292153", \
                        "0.5490981268, 0.5558241392, 0.5690968523, 0.5956138235, 0.6525950839, 0.7913688491, 1.1520028337");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0237014939, 0.0276433113, 0.0377384808, 0.0628190617, 0.1288186012, 0.3095773916, 0.7929389529", \
                        "0.0241860496, 0.0283975107, 0.0380131719, 0.0626906556, 0.1289222619, 0.3096343250, 0.7929370549", \
                        "0.0236667609, 0.0276573788, 0.0377412029, 0.0628287731, 0.1288109104, 0.3096042642, 0.7929397935", \
                        "0.0239138055, 0.0281246466, 0.0381144332, 0.0628723699, 0.1288211462, 0.3096321894, 0.7929200333", \
                        "0.0235364081, 0.0277554235, 0.0379153840, 0.0628837320, 0.1287387234, 0.3096069323, 0.7929339707", \
                        "0.0238026431, 0.0279684187, 0.0380766534, 0.0625561524, 0.1288775633, 0.3096324461, 0.7929415403", \
                        "0.0242219259, 0.0284448045, 0.0380848621, 0.0627098440, 0.1289314624, 0.3096448076, 0.7929388905");
                }
            }
        }
    }
}
