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
        cell_leakage_power : 0.5192607610;
        leakage_power () {
            value : 0.6029950539;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.8112042038;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2273764926;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.4354684863;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.4354441932;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.5965024849;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.4420771249;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.6030180480;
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
            capacitance : 0.0018736946;
            rise_capacitance : 0.0018735719;
            fall_capacitance : 0.0018738173;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0194184103, 0.0193405874, 0.0191761099, 0.0188533913, 0.0185205005, 0.0184640224, 0.0190779249");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0262974872, 0.0262097945, 0.0260056058, 0.0257877307, 0.0255458284, 0.0255254662, 0.0261320817");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0194248648, 0.0193424517, 0.0191762441, 0.0188561429, 0.0185320104, 0.0184712496, 0.0190709458");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0262851075, 0.0262062695, 0.0260049006, 0.0257874574, 0.0255457685, 0.0255351872, 0.0261476838");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1562141520, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2200458171, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019152190;
            rise_capacitance : 0.0019150840;
            fall_capacitance : 0.0019153539;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0150798949, 0.0150179629, 0.0149125284, 0.0148217705, 0.0147638972, 0.0150016965, 0.0160419651");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218564823, 0.0217902410, 0.0216514044, 0.0215110163, 0.0214802843, 0.0218306066, 0.0230599632");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004886215, 0.0003493699, 0.0001629222, 0.0000321795, 0.0000521633, 0.0003809902, 0.0014793529");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059713218, 0.0058544403, 0.0057315629, 0.0056758749, 0.0057537220, 0.0060952835, 0.0071147929");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0767423828, 0.1928562500, 0.2754092285", \
                        "0.0085249023, 0.1152010742, 0.1819576660", \
                        "0.0059914062, 0.1091833984, 0.1712020020");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0805136230, 0.2897954102, 0.5724433594", \
                        "-0.0232685547, 0.1768520996, 0.4538634277", \
                        "-0.0912572266, 0.1031507812, 0.3735865234");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0465949707, -0.1528419922, -0.2123124512", \
                        "0.0081518555, -0.0931042480, -0.1477912109", \
                        "0.0059735840, -0.0937819824, -0.1484582520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0151437988, -0.1994413574, -0.4232779785", \
                        "0.0880601074, -0.0972247070, -0.3359789063", \
                        "0.1500282227, -0.0292604980, -0.2668936523");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 1.7144532479;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0414634789, 0.0415288837, 0.0416779915, 0.0419162076, 0.0421849616, 0.0424253301, 0.0424619815", \
                        "0.0413828828, 0.0414856347, 0.0415661441, 0.0417873778, 0.0421616995, 0.0423367564, 0.0424196409", \
                        "0.0412108761, 0.0413014530, 0.0414450718, 0.0416899180, 0.0419609122, 0.0421452141, 0.0422637336", \
                        "0.0408341856, 0.0408899761, 0.0410500512, 0.0412884402, 0.0415769612, 0.0417735798, 0.0418814483", \
                        "0.0403962416, 0.0404715691, 0.0406288229, 0.0408746777, 0.0411205939, 0.0413251063, 0.0414365160", \
                        "0.0402251497, 0.0402951828, 0.0404382934, 0.0406778364, 0.0409652907, 0.0411790026, 0.0412697745", \
                        "0.0407122642, 0.0407809732, 0.0409212921, 0.0411555978, 0.0414408212, 0.0416632252, 0.0417666479");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0431983867, 0.0432653493, 0.0435134393, 0.0437559674, 0.0439598965, 0.0440749878, 0.0441617317", \
                        "0.0431206106, 0.0432547069, 0.0434622826, 0.0436634320, 0.0438794854, 0.0439939698, 0.0440874936", \
                        "0.0429724840, 0.0430862285, 0.0432442931, 0.0434821654, 0.0436827450, 0.0438106471, 0.0438962600", \
                        "0.0425845764, 0.0427111276, 0.0428853282, 0.0431264380, 0.0433156787, 0.0434447016, 0.0435339340", \
                        "0.0423092886, 0.0423986388, 0.0425914686, 0.0428248297, 0.0430335829, 0.0431488812, 0.0432379359", \
                        "0.0422989547, 0.0424106243, 0.0426189878, 0.0428664291, 0.0430572702, 0.0431781605, 0.0432696513", \
                        "0.0430775601, 0.0431911122, 0.0433981128, 0.0436432246, 0.0438326503, 0.0439525547, 0.0440423405");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2787340666, 0.2861896575, 0.3033506015, 0.3456921072, 0.4542864098, 0.7364703879, 1.4742557272", \
                        "0.2834842818, 0.2909232573, 0.3082097194, 0.3505421607, 0.4590945188, 0.7412576525, 1.4790462323", \
                        "0.2947176242, 0.3021694516, 0.3193322415, 0.3616729487, 0.4702710018, 0.7524430324, 1.4902384589", \
                        "0.3198666982, 0.3271951460, 0.3444664003, 0.3867276614, 0.4953566945, 0.7775356331, 1.5153364196", \
                        "0.3655516872, 0.3730035246, 0.3901703237, 0.4325123089, 0.5411243554, 0.8233180893, 1.5611340781", \
                        "0.4281977410, 0.4356644608, 0.4528378514, 0.4951810702, 0.6038157742, 0.8860244830, 1.6238791554", \
                        "0.5004388517, 0.5079178056, 0.5251021291, 0.5674422215, 0.6760723419, 0.9583123452, 1.6962275437");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0264250330, 0.0335639817, 0.0536522637, 0.1102720377, 0.2625231550, 0.6633399000, 1.7144339936", \
                        "0.0270173361, 0.0339189079, 0.0537601444, 0.1102012621, 0.2625795630, 0.6633266079, 1.7144297072", \
                        "0.0264177999, 0.0335736952, 0.0536485567, 0.1102727263, 0.2625258340, 0.6633436204, 1.7144339427", \
                        "0.0266130290, 0.0338882925, 0.0538532207, 0.1101904812, 0.2625679999, 0.6633457826, 1.7144379900", \
                        "0.0264440320, 0.0335373714, 0.0536707630, 0.1102721990, 0.2625376431, 0.6633407888, 1.7144340496", \
                        "0.0264535137, 0.0336298937, 0.0536645150, 0.1101228446, 0.2625947533, 0.6633653715, 1.7144503807", \
                        "0.0265419365, 0.0337132876, 0.0537198038, 0.1103018712, 0.2625582241, 0.6633417856, 1.7144532479");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3011770327, 0.3068050391, 0.3184283080, 0.3417157192, 0.3919334777, 0.5154127605, 0.8373303890", \
                        "0.3060606537, 0.3115401262, 0.3232252876, 0.3465331024, 0.3966897014, 0.5201659809, 0.8420797180", \
                        "0.3170213931, 0.3226422431, 0.3342502053, 0.3575448480, 0.4077626363, 0.5312562916, 0.8531563208", \
                        "0.3419238050, 0.3476861628, 0.3592278261, 0.3824499359, 0.4326780460, 0.5561438221, 0.8780599148", \
                        "0.3865314432, 0.3922545572, 0.4038267526, 0.4270942040, 0.4773177423, 0.6007813204, 0.9226962442", \
                        "0.4469010993, 0.4526335237, 0.4641952749, 0.4874134472, 0.5376349385, 0.6611006492, 0.9830053393", \
                        "0.5147609308, 0.5202081929, 0.5318650084, 0.5551747546, 0.6053654442, 0.7288378839, 1.0507386536");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0200207645, 0.0238759603, 0.0320905367, 0.0538711107, 0.1110443380, 0.2691842778, 0.6919380943", \
                        "0.0195741781, 0.0235869960, 0.0325719068, 0.0537604244, 0.1108518525, 0.2691291628, 0.6919443507", \
                        "0.0200558127, 0.0238657115, 0.0320734479, 0.0538673997, 0.1110466655, 0.2691839526, 0.6919381868", \
                        "0.0205632731, 0.0235471983, 0.0324921324, 0.0538178080, 0.1110234372, 0.2691667506, 0.6919251326", \
                        "0.0204455449, 0.0236000538, 0.0322736453, 0.0537940738, 0.1110542205, 0.2691819176, 0.6919305008", \
                        "0.0205121849, 0.0234035622, 0.0325673647, 0.0537835454, 0.1109586399, 0.2691699699, 0.6919495710", \
                        "0.0192312537, 0.0239063599, 0.0322695386, 0.0538862257, 0.1109840327, 0.2691704730, 0.6919495776");
                }
            }
        }
    }
}
