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
        cell_leakage_power : 3.0048002103;
        leakage_power () {
            value : 3.6063875933;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 4.5169272081;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 1.4928598775;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 2.4028767462;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 2.3994470943;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 3.6081660775;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 2.4017691594;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 3.6099679263;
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
                    values("0.0156824666, 0.0156540207, 0.0155827704, 0.0154169395, 0.0151230924, 0.0148768977, 0.0148311408");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0208236503, 0.0207841497, 0.0206904799, 0.0205503647, 0.0203585097, 0.0201399493, 0.0200841471");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0156768629, 0.0156476972, 0.0155751959, 0.0154086630, 0.0151159407, 0.0148674784, 0.0148150442");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0208844152, 0.0208455262, 0.0207536033, 0.0206153497, 0.0204259512, 0.0202103669, 0.0201570069");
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
                    values("0.0121812846, 0.0121264013, 0.0120381279, 0.0119480796, 0.0118674052, 0.0118514826, 0.0120906626");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175732405, 0.0175301692, 0.0174507173, 0.0173590122, 0.0172711992, 0.0172653161, 0.0175302896");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005955889, 0.0005185934, 0.0003798167, 0.0002376300, 0.0001507328, 0.0001691951, 0.0003949574");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0049354293, 0.0048464222, 0.0047249349, 0.0046398871, 0.0046049228, 0.0046475720, 0.0048606094");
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
            max_transition : 2.7260972936;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0333825532, 0.0333798275, 0.0335135556, 0.0337311602, 0.0339836697, 0.0341573930, 0.0342482001", \
                        "0.0332555886, 0.0333517407, 0.0334854092, 0.0337033132, 0.0339557159, 0.0341293472, 0.0342208437", \
                        "0.0331909274, 0.0332828125, 0.0334163129, 0.0336341956, 0.0338864687, 0.0340602217, 0.0341512013", \
                        "0.0330293042, 0.0331106425, 0.0332445365, 0.0334622044, 0.0337145521, 0.0338882365, 0.0339797835", \
                        "0.0326923941, 0.0327590807, 0.0328925599, 0.0331098913, 0.0333622799, 0.0335365204, 0.0336279892", \
                        "0.0323860333, 0.0324303579, 0.0325634063, 0.0327801719, 0.0330321506, 0.0332081885, 0.0333007887", \
                        "0.0322803384, 0.0322912563, 0.0324235427, 0.0326388610, 0.0328900213, 0.0330702540, 0.0331661913");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0349510136, 0.0349813491, 0.0351689083, 0.0353868402, 0.0355506462, 0.0356524169, 0.0357238207", \
                        "0.0348327904, 0.0349538169, 0.0351410142, 0.0353584859, 0.0355222235, 0.0356240914, 0.0356955147", \
                        "0.0347592290, 0.0348767637, 0.0350643066, 0.0352817055, 0.0354456068, 0.0355473793, 0.0356188073", \
                        "0.0345763050, 0.0346881135, 0.0348751457, 0.0350926878, 0.0352563262, 0.0353580964, 0.0354295421", \
                        "0.0342742363, 0.0343745045, 0.0345614745, 0.0347792570, 0.0349426527, 0.0350442851, 0.0351158799", \
                        "0.0340675510, 0.0341463558, 0.0343341794, 0.0345513956, 0.0347142939, 0.0348158754, 0.0348878036", \
                        "0.0340997641, 0.0341471975, 0.0343350153, 0.0345525348, 0.0347144581, 0.0348155889, 0.0348877936");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4954342538, 0.5079937167, 0.5369073199, 0.6062946508, 0.7819027091, 1.2362537291, 2.4241120311", \
                        "0.5011323125, 0.5137051124, 0.5426184551, 0.6120198688, 0.7876358729, 1.2419829923, 2.4298420044", \
                        "0.5142002807, 0.5267633303, 0.5556866472, 0.6250809382, 0.8006846444, 1.2550373109, 2.4428958670", \
                        "0.5438390124, 0.5564117985, 0.5853278368, 0.6547270926, 0.8303413810, 1.2846889320, 2.4725496106", \
                        "0.6114062521, 0.6239750702, 0.6528813638, 0.7222673639, 0.8978806479, 1.3522341707, 2.5400958043", \
                        "0.7368380927, 0.7494257325, 0.7783155809, 0.8476984651, 1.0233213165, 1.4776853656, 2.6655594813", \
                        "0.9334452689, 0.9460438142, 0.9749322474, 1.0443241051, 1.2199481267, 1.6743503312, 2.8622508068");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0449701732, 0.0569727949, 0.0894338521, 0.1794288328, 0.4209465427, 1.0569989935, 2.7260931763", \
                        "0.0446202607, 0.0566755109, 0.0894652200, 0.1794050241, 0.4209172545, 1.0569831266, 2.7260953646", \
                        "0.0449104777, 0.0567873390, 0.0895282610, 0.1794437562, 0.4209386061, 1.0569947998, 2.7260900965", \
                        "0.0446494099, 0.0566893237, 0.0894750304, 0.1794098218, 0.4209194266, 1.0569839962, 2.7260957772", \
                        "0.0449651316, 0.0569875333, 0.0893598836, 0.1794081885, 0.4209440009, 1.0570003806, 2.7260965960", \
                        "0.0449771524, 0.0568881620, 0.0892526799, 0.1793515666, 0.4209319372, 1.0569962095, 2.7260972936", \
                        "0.0449352282, 0.0567989091, 0.0893952096, 0.1793792460, 0.4209380708, 1.0569969467, 2.7260969082");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5269210707, 0.5360530665, 0.5547706794, 0.5925668514, 0.6755950483, 0.8807083752, 1.4150491341", \
                        "0.5327053139, 0.5417775922, 0.5604812817, 0.5983112163, 0.6813396232, 0.8864519944, 1.4207940377", \
                        "0.5456217908, 0.5547334529, 0.5734635846, 0.6112916301, 0.6943206393, 0.8994263500, 1.4337728995", \
                        "0.5749301064, 0.5840181987, 0.6027319779, 0.6405662139, 0.7235954968, 0.9287061370, 1.4630495110", \
                        "0.6415004624, 0.6506220985, 0.6692791957, 0.7070806302, 0.7901032157, 0.9952266843, 1.5295661300", \
                        "0.7632463673, 0.7723685050, 0.7911075283, 0.8289366255, 0.9119663541, 1.1170748482, 1.6514237149", \
                        "0.9522982186, 0.9614081976, 0.9801455947, 1.0179856443, 1.1010181863, 1.3061347587, 1.8404846836");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0329674754, 0.0390729475, 0.0538230198, 0.0911041386, 0.1904393024, 0.4614842685, 1.1828637713", \
                        "0.0332615561, 0.0393315531, 0.0537886159, 0.0908328991, 0.1903762361, 0.4615089379, 1.1828649744", \
                        "0.0330592531, 0.0394063675, 0.0536046245, 0.0909895431, 0.1904358577, 0.4614932566, 1.1828541641", \
                        "0.0331965847, 0.0393838638, 0.0537734061, 0.0908473903, 0.1903998669, 0.4615069325, 1.1828621378", \
                        "0.0332913664, 0.0389017021, 0.0538739209, 0.0910511817, 0.1903806720, 0.4615091938, 1.1828693277", \
                        "0.0330499425, 0.0394117103, 0.0536150617, 0.0910241479, 0.1904489820, 0.4614931936, 1.1828528740", \
                        "0.0331427395, 0.0394443998, 0.0537604193, 0.0909192448, 0.1904316733, 0.4615159915, 1.1828636395");
                }
            }
        }
    }
}
