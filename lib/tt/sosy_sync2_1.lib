library ("sosy_sync2_1__tt_025C_1v80") {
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

    cell ("sosy_sync2_1") {
        area : 40.038400000;
        cell_leakage_power : 1.0286592078;
        leakage_power () {
            value : 1.1126130017;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.3207634986;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.7369385102;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.9450876082;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.9446805338;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.1056807470;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.9512550747;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 1.1122546884;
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
            capacitance : 0.0038193070;
            rise_capacitance : 0.0038193776;
            fall_capacitance : 0.0038192364;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0345456436, 0.0344468694, 0.0341864221, 0.0336612818, 0.0330807040, 0.0328967506, 0.0337102595");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0495565464, 0.0493761738, 0.0490152898, 0.0486179908, 0.0482044783, 0.0480982647, 0.0488975039");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0353704115, 0.0352707882, 0.0350129269, 0.0345001367, 0.0339278377, 0.0337341260, 0.0345261724");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0488312690, 0.0486532350, 0.0482929584, 0.0478937920, 0.0474780115, 0.0473692426, 0.0481659381");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0544625586, 0.0543590560, 0.0540799305, 0.0535466567, 0.0530178232, 0.0529365790, 0.0539170719");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0713498083, 0.0711728888, 0.0708112882, 0.0703902673, 0.0699044510, 0.0698671060, 0.0709077341");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0533819000, 0.0532809828, 0.0530209754, 0.0524370967, 0.0517349485, 0.0514373529, 0.0521394348");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0649878389, 0.0648124205, 0.0644455281, 0.0640234628, 0.0635084589, 0.0632980556, 0.0641839164");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1560729167, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2480017008, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018989459;
            rise_capacitance : 0.0018990018;
            fall_capacitance : 0.0018988900;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0151610267, 0.0150848728, 0.0149720326, 0.0148814630, 0.0148347104, 0.0150758755, 0.0160988103");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0217254170, 0.0216680312, 0.0215291805, 0.0214012662, 0.0213554175, 0.0216931045, 0.0228919566");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004119390, 0.0002957257, 0.0001088284, -0.0000284605, -0.0000182467, 0.0002998639, 0.0013676159");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0060695624, 0.0059454247, 0.0058066118, 0.0057612619, 0.0058359849, 0.0061729250, 0.0071786876");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0912077148, 0.2096467773, 0.2960368652", \
                        "0.0076812988, 0.1157385254, 0.1891089844", \
                        "0.0047317871, 0.1069822266, 0.1744734863");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0926193359, 0.3012969727, 0.5889344727", \
                        "-0.0204619141, 0.1817382324, 0.4639320312", \
                        "-0.0950879395, 0.1040721680, 0.3818276367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0465505371, -0.1553155273, -0.2182589844", \
                        "0.0171905273, -0.0835450684, -0.1424715820", \
                        "0.0198367676, -0.0775003418, -0.1354778809");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0148152832, -0.1998938477, -0.4246203125", \
                        "0.0949216797, -0.0951843750, -0.3379251465", \
                        "0.1608143555, -0.0252633789, -0.2703478027");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0595113535;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0757269588, 0.0758022709, 0.0759688001, 0.0762632135, 0.0765963516, 0.0767856688, 0.0766521783", \
                        "0.0756247036, 0.0756995501, 0.0758660491, 0.0761242572, 0.0764916848, 0.0766810679, 0.0765475790", \
                        "0.0753366667, 0.0754221767, 0.0755895842, 0.0758840720, 0.0762157701, 0.0764056216, 0.0762733546", \
                        "0.0747475556, 0.0748268879, 0.0749963906, 0.0752912968, 0.0756217171, 0.0758114417, 0.0756833619", \
                        "0.0740880690, 0.0741681106, 0.0743383824, 0.0746315594, 0.0749612172, 0.0751552459, 0.0750388714", \
                        "0.0738922340, 0.0739701130, 0.0741368675, 0.0744231537, 0.0747499893, 0.0749547077, 0.0748753638", \
                        "0.0747411260, 0.0748142181, 0.0749740640, 0.0752523173, 0.0755744702, 0.0757953021, 0.0757968383");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0585394996, 0.0586631480, 0.0588983506, 0.0591714917, 0.0593766967, 0.0594853543, 0.0595461650", \
                        "0.0584357594, 0.0585622841, 0.0587951086, 0.0590694907, 0.0592731032, 0.0593819596, 0.0594417915", \
                        "0.0581598706, 0.0582857999, 0.0585165075, 0.0587894103, 0.0589942568, 0.0591016733, 0.0591611189", \
                        "0.0576133691, 0.0577404403, 0.0579694220, 0.0582423273, 0.0584470157, 0.0585538416, 0.0586130906", \
                        "0.0570675273, 0.0571938408, 0.0574230855, 0.0576943732, 0.0578985070, 0.0580069094, 0.0580666514", \
                        "0.0569671974, 0.0570930410, 0.0573228235, 0.0575925586, 0.0577945328, 0.0579038817, 0.0579641521", \
                        "0.0579349089, 0.0580608584, 0.0582904079, 0.0585578349, 0.0587533687, 0.0588605550, 0.0589212866");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2971977633, 0.3062823936, 0.3273780123, 0.3790967576, 0.5103786353, 0.8482012134, 1.7303915608", \
                        "0.3020832137, 0.3111814462, 0.3322856182, 0.3840403722, 0.5153105666, 0.8531358684, 1.7353276141", \
                        "0.3134924722, 0.3225806072, 0.3436823324, 0.3954023503, 0.5266834644, 0.8645010800, 1.7466967635", \
                        "0.3389221094, 0.3479798715, 0.3690971376, 0.4208398110, 0.5521296715, 0.8899532024, 1.7721474204", \
                        "0.3851888835, 0.3942968023, 0.4154085776, 0.4671335853, 0.5984377188, 0.9362865349, 1.8184863774", \
                        "0.4477824382, 0.4568970943, 0.4780128720, 0.5297430653, 0.6610893979, 0.9989745381, 1.8812020637", \
                        "0.5151858425, 0.5242648018, 0.5453775888, 0.5971321241, 0.7284985374, 1.0664784448, 1.9487731680");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0311683172, 0.0409116704, 0.0654746051, 0.1348631258, 0.3181870822, 0.7983207297, 2.0594853689", \
                        "0.0319843487, 0.0405430357, 0.0656740609, 0.1348965632, 0.3181524844, 0.7983042033, 2.0594873693", \
                        "0.0312390915, 0.0409230148, 0.0655174408, 0.1348736876, 0.3181845219, 0.7983217379, 2.0594859166", \
                        "0.0317190879, 0.0407023094, 0.0655810903, 0.1347774567, 0.3181971415, 0.7983231022, 2.0594807699", \
                        "0.0313929483, 0.0409345481, 0.0656039950, 0.1349044208, 0.3181934462, 0.7983217477, 2.0594870370", \
                        "0.0314792954, 0.0409585955, 0.0656370549, 0.1348690945, 0.3182410149, 0.7983321782, 2.0594827900", \
                        "0.0320883756, 0.0404100051, 0.0656720963, 0.1348700936, 0.3182354116, 0.7983876276, 2.0595113535");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3302344602, 0.3368336192, 0.3501587442, 0.3765863563, 0.4333886108, 0.5720419291, 0.9326291646", \
                        "0.3352946738, 0.3417948858, 0.3551801512, 0.3815440736, 0.4383669311, 0.5770108212, 0.9375976310", \
                        "0.3465608210, 0.3531425688, 0.3664818208, 0.3929059981, 0.4497117883, 0.5883619651, 0.9489503981", \
                        "0.3721421960, 0.3788147331, 0.3920784264, 0.4185052605, 0.4753084619, 0.6139602327, 0.9745464442", \
                        "0.4185203833, 0.4250649321, 0.4384278259, 0.4648345377, 0.5216452176, 0.6602892603, 1.0208786150", \
                        "0.4808301830, 0.4873850506, 0.5007474011, 0.5271529488, 0.5839636798, 0.7226218736, 1.0832043532", \
                        "0.5475735659, 0.5542186075, 0.5675051565, 0.5938842221, 0.6506953626, 0.7893467336, 1.1499336522");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0238532922, 0.0280311381, 0.0380218064, 0.0626752045, 0.1285782053, 0.3096249789, 0.7935318316", \
                        "0.0239469786, 0.0277562940, 0.0376232690, 0.0625297283, 0.1286191236, 0.3095787941, 0.7935554143", \
                        "0.0237791492, 0.0279286719, 0.0379945593, 0.0626881973, 0.1285565049, 0.3096242837, 0.7935386594", \
                        "0.0241405250, 0.0283571292, 0.0380511224, 0.0625429019, 0.1286596517, 0.3096348975, 0.7935429625", \
                        "0.0235826886, 0.0277494620, 0.0378874917, 0.0626991047, 0.1285247281, 0.3096118819, 0.7935450838", \
                        "0.0236208247, 0.0277655051, 0.0379149291, 0.0624478296, 0.1286474281, 0.3096343183, 0.7935502296", \
                        "0.0240738782, 0.0282459244, 0.0377129141, 0.0623920383, 0.1286854255, 0.3096238147, 0.7935677512");
                }
            }
        }
    }
}
