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
        cell_leakage_power : 3.0047952798;
        leakage_power () {
            value : 3.6063826510;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 4.5169222424;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 1.4928553334;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 2.4028714409;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 2.3994418007;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 3.6081615217;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 2.4017638658;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 3.6099633822;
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
            capacitance : 0.0018239262;
            rise_capacitance : 0.0018239305;
            fall_capacitance : 0.0018239218;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0156939145, 0.0156654790, 0.0155947015, 0.0154294835, 0.0151375624, 0.0148963477, 0.0148570859");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0208304561, 0.0207905421, 0.0206960584, 0.0205541347, 0.0203588606, 0.0201338715, 0.0200701358");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0156383682, 0.0156087703, 0.0155362998, 0.0153696693, 0.0150761851, 0.0148254650, 0.0147689918");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0208820679, 0.0208429330, 0.0207507163, 0.0206119682, 0.0204222964, 0.0202066276, 0.0201539370");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2848330485, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3919622721, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018695312;
            rise_capacitance : 0.0018696419;
            fall_capacitance : 0.0018694205;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0121979328, 0.0121431766, 0.0120551708, 0.0119656663, 0.0118860366, 0.0118716438, 0.0121124032");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175775622, 0.0175345286, 0.0174551329, 0.0173635370, 0.0172760248, 0.0172704756, 0.0175357164");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005965686, 0.0005196064, 0.0003809302, 0.0002389940, 0.0001526659, 0.0001723789, 0.0004004940");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049362522, 0.0048472737, 0.0047258386, 0.0046408906, 0.0046061585, 0.0046492312, 0.0048629260");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1445243652, 0.3223840820, 0.5466118652", \
                        "0.0105681152, 0.1866364258, 0.3913369141", \
                        "-0.0970491211, 0.0739480957, 0.2721791992");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1501656250, 0.3808330078, 0.7501651367", \
                        "-0.0215352051, 0.2015589844, 0.5579163086", \
                        "-0.2220746094, -0.0019983887, 0.3394042969");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0914903809, -0.2647424316, -0.4633288574", \
                        "0.0207541504, -0.1511511719, -0.3396261230", \
                        "0.1185118164, -0.0494791504, -0.2383151367");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0213018066, -0.2345572754, -0.5303989746", \
                        "0.1384214844, -0.0744317383, -0.3800795898", \
                        "0.3281789062, 0.1154461914, -0.1887942383");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7260968993;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0333104444, 0.0333728969, 0.0334995501, 0.0337036728, 0.0339341616, 0.0340741535, 0.0341125162", \
                        "0.0332812871, 0.0333442394, 0.0334705014, 0.0336751401, 0.0339054700, 0.0340455268, 0.0340892244", \
                        "0.0332103469, 0.0332734777, 0.0333998558, 0.0336048310, 0.0338351786, 0.0339758642, 0.0340193588", \
                        "0.0330361439, 0.0330992394, 0.0332256086, 0.0334305926, 0.0336616834, 0.0338030199, 0.0338475331", \
                        "0.0326786979, 0.0327421044, 0.0328675625, 0.0330733281, 0.0333048262, 0.0334492520, 0.0334948924", \
                        "0.0323386771, 0.0324025062, 0.0325288117, 0.0327349741, 0.0329690885, 0.0331172299, 0.0331671659", \
                        "0.0321867658, 0.0322496957, 0.0323755084, 0.0325808312, 0.0328164949, 0.0329736233, 0.0330329803");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0348810102, 0.0349837913, 0.0351700021, 0.0353879784, 0.0355557903, 0.0356649811, 0.0357423381", \
                        "0.0348519962, 0.0349551794, 0.0351411627, 0.0353592044, 0.0355266936, 0.0356354017, 0.0357168198", \
                        "0.0347741103, 0.0348780010, 0.0350632056, 0.0352809771, 0.0354481361, 0.0355570052, 0.0356382572", \
                        "0.0345830205, 0.0346867203, 0.0348720104, 0.0350899567, 0.0352568630, 0.0353654390, 0.0354463617", \
                        "0.0342653526, 0.0343683089, 0.0345554403, 0.0347728534, 0.0349382596, 0.0350479956, 0.0351289021", \
                        "0.0340313389, 0.0341361251, 0.0343222721, 0.0345401502, 0.0347060355, 0.0348147520, 0.0348962983", \
                        "0.0340283950, 0.0341322788, 0.0343184091, 0.0345358231, 0.0347003071, 0.0348083346, 0.0348903776");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4954402325, 0.5079941956, 0.5368937803, 0.6062462430, 0.7817732786, 1.2359558507, 2.4239218389", \
                        "0.5011369276, 0.5137042880, 0.5426040147, 0.6119713606, 0.7875064606, 1.2416881414, 2.4292751241", \
                        "0.5142019420, 0.5267596537, 0.5556694666, 0.6250300092, 0.8005538665, 1.2547408858, 2.4423296709", \
                        "0.5438342079, 0.5564016710, 0.5853046331, 0.6546709348, 0.8302063095, 1.2843915990, 2.4719822343", \
                        "0.6113879312, 0.6239521226, 0.6528452265, 0.7222020624, 0.8977445693, 1.3519442188, 2.5395498982", \
                        "0.7368004606, 0.7493833698, 0.7782635730, 0.8476236134, 1.0231918049, 1.4774337926, 2.6650902036", \
                        "0.9333989604, 0.9459953437, 0.9748795021, 1.0442607273, 1.2198558654, 1.6741920110, 2.8619614372");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0449699170, 0.0569721272, 0.0894324205, 0.1794275769, 0.4209460674, 1.0569987723, 2.7260926893", \
                        "0.0446187653, 0.0566749073, 0.0894655536, 0.1794061417, 0.4209187989, 1.0569849686, 2.7260931839", \
                        "0.0449096841, 0.0567867206, 0.0895278028, 0.1794438772, 0.4209393247, 1.0569959885, 2.7260894690", \
                        "0.0446495351, 0.0566894198, 0.0894757075, 0.1794110451, 0.4209209769, 1.0569860149, 2.7260926612", \
                        "0.0449652432, 0.0569860693, 0.0893551359, 0.1794059212, 0.4209430756, 1.0569995810, 2.7260968993", \
                        "0.0449733368, 0.0568822371, 0.0892546075, 0.1793478441, 0.4209303817, 1.0569952452, 2.7260967107", \
                        "0.0449266679, 0.0567893956, 0.0893998487, 0.1793814877, 0.4209363475, 1.0569961452, 2.7260966818");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5269212829, 0.5360557080, 0.5547816680, 0.5925993356, 0.6756749274, 0.8808669877, 1.4156919580", \
                        "0.5327057605, 0.5417804020, 0.5604920673, 0.5983426838, 0.6814173776, 0.8866085777, 1.4210472077", \
                        "0.5456223256, 0.5547359661, 0.5734727833, 0.6113207099, 0.6943945442, 0.8995783559, 1.4340202948", \
                        "0.5749303576, 0.5840202334, 0.6027407240, 0.6405933822, 0.7236653831, 0.9288506196, 1.4632869568", \
                        "0.6415002617, 0.6506234633, 0.6692866418, 0.7071042669, 0.7901652157, 0.9953586592, 1.5297871757", \
                        "0.7632449548, 0.7723692948, 0.7911125133, 0.8289538270, 0.9120142808, 1.1171815520, 1.6516096826", \
                        "0.9522981749, 0.9614085033, 0.9801483177, 1.0179959220, 1.1010494723, 1.3062108690, 1.8406250813");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0329681399, 0.0390769756, 0.0538296866, 0.0911139059, 0.1904567884, 0.4614980311, 1.1828621853", \
                        "0.0332623242, 0.0393346726, 0.0537965945, 0.0908447671, 0.1903892686, 0.4615252837, 1.1828708139", \
                        "0.0330601032, 0.0394096352, 0.0536138054, 0.0909970368, 0.1904504022, 0.4615104626, 1.1828598385", \
                        "0.0331972744, 0.0393868068, 0.0537811202, 0.0908535136, 0.1904127712, 0.4615228532, 1.1828677807", \
                        "0.0332918975, 0.0389042914, 0.0538800333, 0.0910608584, 0.1903973210, 0.4615227693, 1.1828724567", \
                        "0.0330502708, 0.0394140459, 0.0536198610, 0.0910305931, 0.1904612657, 0.4615076188, 1.1828576656", \
                        "0.0331428984, 0.0394460154, 0.0537650148, 0.0909240921, 0.1904411649, 0.4615276836, 1.1828670547");
                }
            }
        }
    }
}
