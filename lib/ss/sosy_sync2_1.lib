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
        cell_leakage_power : 5.9913717765;
        leakage_power () {
            value : 6.5932612259;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 7.5035391234;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 4.4794708387;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 5.3897503349;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 5.3859761096;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 6.5944371741;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 5.3880386375;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 6.5965007678;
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
            capacitance : 0.0037121810;
            rise_capacitance : 0.0037121922;
            fall_capacitance : 0.0037121698;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0276870264, 0.0276333300, 0.0274947221, 0.0271970261, 0.0266768288, 0.0262288437, 0.0261151318");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0389421177, 0.0388683646, 0.0386883537, 0.0384205731, 0.0380703010, 0.0376732853, 0.0375175152");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0282421198, 0.0281864037, 0.0280458765, 0.0277500430, 0.0272341269, 0.0267783185, 0.0266410066");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0384645503, 0.0383920247, 0.0382139282, 0.0379477063, 0.0375979742, 0.0372029609, 0.0370526177");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0439012818, 0.0438448948, 0.0436977769, 0.0433805833, 0.0428510886, 0.0424333774, 0.0423783570");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0560078003, 0.0559367300, 0.0557589781, 0.0554835218, 0.0550889928, 0.0546446972, 0.0545841750");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0428032525, 0.0427498757, 0.0426113737, 0.0423016104, 0.0417025807, 0.0411427562, 0.0409128737");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0514708444, 0.0513996400, 0.0512212311, 0.0509476649, 0.0505552635, 0.0500423418, 0.0497914976");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2805225993, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3919754557, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018551546;
            rise_capacitance : 0.0018552623;
            fall_capacitance : 0.0018550469;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0123351809, 0.0122820672, 0.0121945169, 0.0121041321, 0.0120196107, 0.0119977278, 0.0122307972");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0174534821, 0.0174111081, 0.0173335545, 0.0172409060, 0.0171492893, 0.0171351973, 0.0173933168");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005245090, 0.0004472624, 0.0003084665, 0.0001656893, 0.0000779135, 0.0000958695, 0.0003215178");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0050333936, 0.0049438677, 0.0048216995, 0.0047360591, 0.0047008642, 0.0047438361, 0.0049572411");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1448708496, 0.3238512695, 0.5496985840", \
                        "0.0012373535, 0.1757277344, 0.3838065918", \
                        "-0.1106943848, 0.0569100586, 0.2553524414");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1532725098, 0.3829400391, 0.7511891113", \
                        "-0.0269472168, 0.1973693848, 0.5531638184", \
                        "-0.2408491699, -0.0180081055, 0.3267977539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0845566406, -0.2586346680, -0.4573589355", \
                        "0.0366767090, -0.1321565430, -0.3219807129", \
                        "0.1442810059, -0.0193395996, -0.2067246094");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0146600098, -0.2266392090, -0.5173496094", \
                        "0.1508556641, -0.0654189453, -0.3712238281", \
                        "0.3481137207, 0.1310554687, -0.1790689453");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.7272718023;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0610203375, 0.0610838131, 0.0612152156, 0.0614316076, 0.0616758132, 0.0618336707, 0.0619182295", \
                        "0.0609677120, 0.0610332394, 0.0611592888, 0.0613763489, 0.0616198517, 0.0617788991, 0.0618681267", \
                        "0.0608240494, 0.0608880267, 0.0610182840, 0.0612346801, 0.0614779996, 0.0616354750, 0.0617245068", \
                        "0.0605003040, 0.0605645834, 0.0606950294, 0.0609112994, 0.0611547512, 0.0613125815, 0.0614018816", \
                        "0.0599030708, 0.0599671385, 0.0600977037, 0.0603139965, 0.0605565585, 0.0607176965, 0.0608077697", \
                        "0.0593844472, 0.0594492035, 0.0595796793, 0.0597962468, 0.0600435370, 0.0602085256, 0.0603010349", \
                        "0.0592150897, 0.0592783211, 0.0594074443, 0.0596228416, 0.0598734634, 0.0600494029, 0.0601485968");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0469100847, 0.0470134308, 0.0472000017, 0.0474159816, 0.0475856192, 0.0476907187, 0.0477629511", \
                        "0.0468585935, 0.0469635675, 0.0471441918, 0.0473613092, 0.0475302198, 0.0476368439, 0.0477081044", \
                        "0.0467145865, 0.0468175142, 0.0470027739, 0.0472192237, 0.0473878423, 0.0474926775, 0.0475637151", \
                        "0.0463983268, 0.0465013922, 0.0466863740, 0.0469025294, 0.0470707580, 0.0471751770, 0.0472462326", \
                        "0.0458628086, 0.0459665440, 0.0461508840, 0.0463662709, 0.0465338596, 0.0466383962, 0.0467093922", \
                        "0.0454399133, 0.0455435073, 0.0457280599, 0.0459424963, 0.0461083155, 0.0462134244, 0.0462852776", \
                        "0.0453784132, 0.0454818989, 0.0456660700, 0.0458794955, 0.0460415654, 0.0461459525, 0.0462188537");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4931363678, 0.5057279560, 0.5348114767, 0.6049318725, 0.7814819979, 1.2360083068, 2.4242434833", \
                        "0.4989002417, 0.5114744900, 0.5405851329, 0.6107037200, 0.7872466201, 1.2417684610, 2.4295968768", \
                        "0.5120127519, 0.5245834897, 0.5536867994, 0.6237996136, 0.8003358601, 1.2548649428, 2.4426912383", \
                        "0.5418770842, 0.5544522614, 0.5835622855, 0.6536772465, 0.8302209122, 1.2847432533, 2.4725689556", \
                        "0.6101945710, 0.6227862826, 0.6518722564, 0.7219914027, 0.8985468972, 1.3530860464, 2.5409112303", \
                        "0.7380602600, 0.7506429252, 0.7797400832, 0.8498596103, 1.0264310480, 1.4810204473, 2.6688648477", \
                        "0.9355868621, 0.9481781226, 0.9772813630, 1.0474043330, 1.2240296537, 1.6787416859, 2.8666649136");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0450254910, 0.0571361124, 0.0900603133, 0.1811752645, 0.4228721857, 1.0581804307, 2.7272718023", \
                        "0.0449663829, 0.0570001885, 0.0903162347, 0.1811840511, 0.4228365128, 1.0581649743, 2.7272717264", \
                        "0.0450405267, 0.0571712752, 0.0902851220, 0.1812074212, 0.4228604152, 1.0581734507, 2.7272607916", \
                        "0.0449590209, 0.0569999135, 0.0903159701, 0.1811817642, 0.4228348960, 1.0581660379, 2.7272708930", \
                        "0.0450452562, 0.0571592636, 0.0900825541, 0.1811826421, 0.4228744569, 1.0581811095, 2.7272697814", \
                        "0.0450587517, 0.0572240937, 0.0901736243, 0.1811988767, 0.4228706099, 1.0581790297, 2.7272672304", \
                        "0.0451232910, 0.0572633316, 0.0901891392, 0.1812065299, 0.4228958502, 1.0581934224, 2.7272655355");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5234030850, 0.5324169956, 0.5510160106, 0.5886719267, 0.6715302721, 0.8766310731, 1.4111361843", \
                        "0.5290607174, 0.5381638213, 0.5568220876, 0.5944716214, 0.6773318828, 0.8824273094, 1.4169365596", \
                        "0.5422108801, 0.5513197927, 0.5699591985, 0.6075836095, 0.6904417020, 0.8955448389, 1.4300526224", \
                        "0.5719497988, 0.5810542207, 0.5997144923, 0.6373652308, 0.7202268058, 0.9253238878, 1.4598368650", \
                        "0.6401436265, 0.6491600295, 0.6677665259, 0.7054267273, 0.7882839807, 0.9933874978, 1.5278982102", \
                        "0.7666066823, 0.7756394435, 0.7942641650, 0.8319276235, 0.9147800312, 1.1198813760, 1.6543904021", \
                        "0.9608936842, 0.9700016209, 0.9886739922, 1.0263371579, 1.1091882058, 1.3142959993, 1.8488225504");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0332701072, 0.0390591798, 0.0536388118, 0.0906575852, 0.1901641747, 0.4618083621, 1.1840890675", \
                        "0.0327676693, 0.0392098430, 0.0535901003, 0.0908127033, 0.1902895404, 0.4617697871, 1.1840808007", \
                        "0.0330226724, 0.0388088447, 0.0537156140, 0.0908275742, 0.1902646052, 0.4617941899, 1.1840936118", \
                        "0.0327829233, 0.0392205288, 0.0535910846, 0.0908146607, 0.1902952451, 0.4617769598, 1.1840855371", \
                        "0.0332816535, 0.0391019509, 0.0536322516, 0.0906476880, 0.1901824364, 0.4618181494, 1.1841028588", \
                        "0.0332778673, 0.0391909657, 0.0536373203, 0.0905954526, 0.1902128482, 0.4618201552, 1.1841040596", \
                        "0.0329945273, 0.0393473058, 0.0535057289, 0.0907869924, 0.1903216032, 0.4618305401, 1.1841117775");
                }
            }
        }
    }
}
