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
        cell_leakage_power : 3.0047955550;
        leakage_power () {
            value : 3.6063833888;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 4.5169237532;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 1.4928560595;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 2.4028706913;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 2.3994417890;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 3.6081622713;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 2.4017631045;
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
            capacitance : 0.0018298040;
            rise_capacitance : 0.0018298051;
            fall_capacitance : 0.0018298028;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0155560454, 0.0155273585, 0.0154560612, 0.0152904405, 0.0150008662, 0.0147630289, 0.0147273392");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0207153622, 0.0206746266, 0.0205788641, 0.0204357359, 0.0202406656, 0.0200193047, 0.0199597772");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0155104673, 0.0154806418, 0.0154076106, 0.0152406113, 0.0149494192, 0.0147020995, 0.0146491506");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0207573574, 0.0207174181, 0.0206239036, 0.0204839749, 0.0202944814, 0.0200824023, 0.0200338391");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2836580485, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3913372721, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018715109;
            rise_capacitance : 0.0018716215;
            fall_capacitance : 0.0018714002;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0122147400, 0.0121598188, 0.0120720166, 0.0119825447, 0.0119031173, 0.0118888219, 0.0121296306");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175596377, 0.0175167190, 0.0174375307, 0.0173459359, 0.0172584345, 0.0172526490, 0.0175178195");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005713195, 0.0004943749, 0.0003555538, 0.0002137909, 0.0001274532, 0.0001471778, 0.0003752970");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049607268, 0.0048717365, 0.0047503137, 0.0046653455, 0.0046306087, 0.0046737421, 0.0048874554");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1449243652, 0.3227090820, 0.5468868652", \
                        "0.0114931152, 0.1872364258, 0.3918619141", \
                        "-0.0952491211, 0.0754730957, 0.2733291992");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1519656250, 0.3828080078, 0.7519401367", \
                        "-0.0200352051, 0.2033089844, 0.5597413086", \
                        "-0.2200246094, 0.0002016113, 0.3418792969");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0916653809, -0.2648674316, -0.4633288574", \
                        "0.0198041504, -0.1518011719, -0.3401511230", \
                        "0.1166118164, -0.0511541504, -0.2395901367");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0223518066, -0.2355572754, -0.5313489746", \
                        "0.1370214844, -0.0757317383, -0.3815295898", \
                        "0.3265789062, 0.1136211914, -0.1909442383");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7260969045;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0331856311, 0.0332482424, 0.0333747061, 0.0335789912, 0.0338094687, 0.0339495609, 0.0339878298", \
                        "0.0331563657, 0.0332195335, 0.0333455132, 0.0335502342, 0.0337806335, 0.0339207338, 0.0339639516", \
                        "0.0330848640, 0.0331480149, 0.0332744685, 0.0334794115, 0.0337098357, 0.0338504326, 0.0338937928", \
                        "0.0329096900, 0.0329729556, 0.0330991849, 0.0333044179, 0.0335354801, 0.0336768213, 0.0337210250", \
                        "0.0325537525, 0.0326171789, 0.0327429110, 0.0329486680, 0.0331801106, 0.0333244165, 0.0333700571", \
                        "0.0322166846, 0.0322803319, 0.0324070449, 0.0326132754, 0.0328473031, 0.0329955701, 0.0330455623", \
                        "0.0320680222, 0.0321310213, 0.0322569031, 0.0324622529, 0.0326979289, 0.0328549901, 0.0329141893");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0347228251, 0.0348256094, 0.0350118130, 0.0352297342, 0.0353976246, 0.0355067221, 0.0355840299", \
                        "0.0346932366, 0.0347961369, 0.0349828259, 0.0352006849, 0.0353680810, 0.0354766293, 0.0355582982", \
                        "0.0346151966, 0.0347190646, 0.0349041505, 0.0351219509, 0.0352889309, 0.0353975834, 0.0354788654", \
                        "0.0344234914, 0.0345274156, 0.0347130821, 0.0349307338, 0.0350975010, 0.0352059282, 0.0352870182", \
                        "0.0341101257, 0.0342137437, 0.0343999438, 0.0346173395, 0.0347826448, 0.0348923048, 0.0349730936", \
                        "0.0338807605, 0.0339858167, 0.0341716637, 0.0343896011, 0.0345553314, 0.0346637401, 0.0347453257", \
                        "0.0338828441, 0.0339865800, 0.0341728142, 0.0343902700, 0.0345546530, 0.0346625953, 0.0347445859");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4943749057, 0.5069365372, 0.5358264116, 0.6051797071, 0.7807150599, 1.2348934673, 2.4228627219", \
                        "0.5000822511, 0.5126448308, 0.5415509397, 0.6109145270, 0.7864433744, 1.2406279998, 2.4282160714", \
                        "0.5131457527, 0.5256999886, 0.5546082626, 0.6239652855, 0.7994854998, 1.2536751307, 2.4412646102", \
                        "0.5427648494, 0.5553269685, 0.5842355024, 0.6535992840, 0.8291283134, 1.2833165416, 2.4709077618", \
                        "0.6102567393, 0.6228331658, 0.6517161450, 0.7210743638, 0.8966265289, 1.3508233149, 2.5384311743", \
                        "0.7353718638, 0.7479538207, 0.7768356862, 0.8462111804, 1.0217741083, 1.4760184007, 2.6636731295", \
                        "0.9312708353, 0.9438483752, 0.9727674511, 1.0421420145, 1.2177224914, 1.6720622059, 2.8598296228");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0449602424, 0.0569746407, 0.0893403090, 0.1794000552, 0.4209416009, 1.0569960709, 2.7260954820", \
                        "0.0447932226, 0.0567510016, 0.0895108928, 0.1794303690, 0.4209309757, 1.0569913565, 2.7260911398", \
                        "0.0449835142, 0.0568320278, 0.0895153782, 0.1794463634, 0.4209446666, 1.0569988541, 2.7260914114", \
                        "0.0448187638, 0.0567606933, 0.0895166095, 0.1794338258, 0.4209327733, 1.0569924792, 2.7260907569", \
                        "0.0449845617, 0.0569221831, 0.0892293163, 0.1793658523, 0.4209346944, 1.0569970151, 2.7260969045", \
                        "0.0447988120, 0.0566651394, 0.0893849658, 0.1793677513, 0.4209095838, 1.0569886871, 2.7260949772", \
                        "0.0448132715, 0.0567934645, 0.0895492339, 0.1794522620, 0.4209460402, 1.0569926427, 2.7260938406");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5247632073, 0.5338852824, 0.5525555181, 0.5903726096, 0.6734412446, 0.8786427273, 1.4134651974", \
                        "0.5304183570, 0.5395335113, 0.5582711824, 0.5961185415, 0.6791940607, 0.8843777230, 1.4188212095", \
                        "0.5434019218, 0.5525358820, 0.5712664228, 0.6090903392, 0.6921644914, 0.8973530324, 1.4317910577", \
                        "0.5726676962, 0.5817912321, 0.6005308740, 0.6383714514, 0.7214436638, 0.9266245044, 1.4610638547", \
                        "0.6392730167, 0.6483370774, 0.6670405435, 0.7048857070, 0.7879519844, 0.9931365918, 1.5275674952", \
                        "0.7607860003, 0.7699286398, 0.7886557949, 0.8264671210, 0.9095266383, 1.1147014815, 1.6491239226", \
                        "0.9491441349, 0.9582910368, 0.9770310743, 1.0148522674, 1.0979047490, 1.3030679138, 1.8374804769");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0332649074, 0.0388676375, 0.0538762153, 0.0910665902, 0.1904024134, 0.4615208677, 1.1828716594", \
                        "0.0330477018, 0.0394024185, 0.0535884687, 0.0910054798, 0.1904520558, 0.4615089877, 1.1828592299", \
                        "0.0328676464, 0.0391897078, 0.0537951568, 0.0911072267, 0.1904622965, 0.4614902606, 1.1828623761", \
                        "0.0329898864, 0.0393770932, 0.0536529522, 0.0910474618, 0.1904607596, 0.4615022181, 1.1828550433", \
                        "0.0333100125, 0.0392938893, 0.0538013842, 0.0908728218, 0.1903698990, 0.4615272483, 1.1828718680", \
                        "0.0330016031, 0.0390782402, 0.0538480456, 0.0911212206, 0.1904605605, 0.4615017377, 1.1828652135", \
                        "0.0329000716, 0.0392335828, 0.0538172309, 0.0911190223, 0.1904742363, 0.4614991613, 1.1828657995");
                }
            }
        }
    }
}
