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
        cell_leakage_power : 0.5192678468;
        leakage_power () {
            value : 0.6030007765;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.8112111140;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2273849729;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.4354759797;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.4354506432;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.5965093302;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.4420840689;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.6030258890;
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
            capacitance : 0.0018678178;
            rise_capacitance : 0.0018678721;
            fall_capacitance : 0.0018677634;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0195089569, 0.0194510332, 0.0193080169, 0.0190017629, 0.0186737311, 0.0185997283, 0.0191803570");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0264076256, 0.0263258090, 0.0261390335, 0.0259288992, 0.0256972029, 0.0256720411, 0.0262597160");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0195705460, 0.0195117327, 0.0193676109, 0.0190628288, 0.0187344258, 0.0186530351, 0.0192225508");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0264201975, 0.0263400330, 0.0261553950, 0.0259470025, 0.0257180549, 0.0256943506, 0.0262815526");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1634141520, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2439208171, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019133102;
            rise_capacitance : 0.0019133795;
            fall_capacitance : 0.0019132410;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0149629715, 0.0148870244, 0.0147721732, 0.0146846010, 0.0146432858, 0.0148919875, 0.0159214852");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218779120, 0.0218181753, 0.0216767936, 0.0215518590, 0.0215154835, 0.0218653283, 0.0230704281");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005130433, 0.0003960134, 0.0002086996, 0.0000724236, 0.0000827061, 0.0003995769, 0.0014651891");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059452724, 0.0058225567, 0.0056853738, 0.0056409521, 0.0057156237, 0.0060515440, 0.0070552443");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0873673828, 0.2052062500, 0.2908842285", \
                        "0.0121749023, 0.1207260742, 0.1911076660", \
                        "0.0074164062, 0.1120583984, 0.1770020020");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0875886230, 0.2968204102, 0.5859183594", \
                        "-0.0191685547, 0.1817020996, 0.4644884277", \
                        "-0.0917072266, 0.1042007812, 0.3805865234");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0502449707, -0.1582919922, -0.2213124512", \
                        "0.0064518555, -0.0962542480, -0.1536412109", \
                        "0.0061735840, -0.0947569824, -0.1518082520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0166437988, -0.2028413574, -0.4331529785", \
                        "0.0905851074, -0.0964747070, -0.3397789063", \
                        "0.1572782227, -0.0240604980, -0.2665436523");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0585431377;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0414605761, 0.0414925574, 0.0416586367, 0.0419448914, 0.0422783646, 0.0424977739, 0.0426108764", \
                        "0.0413317874, 0.0414331883, 0.0415993510, 0.0418865152, 0.0422195396, 0.0424384734, 0.0425520015", \
                        "0.0412020853, 0.0412974872, 0.0414632476, 0.0417494473, 0.0420828493, 0.0423022145, 0.0424155629", \
                        "0.0408649612, 0.0409497870, 0.0411173468, 0.0414037250, 0.0417369096, 0.0419566387, 0.0420705214", \
                        "0.0404562323, 0.0405259584, 0.0406913852, 0.0409769568, 0.0413097134, 0.0415311581, 0.0416459365", \
                        "0.0403057097, 0.0403528945, 0.0405181840, 0.0408016670, 0.0411337686, 0.0413595040, 0.0414765858", \
                        "0.0408107162, 0.0408942320, 0.0409883352, 0.0412635148, 0.0415962686, 0.0418313559, 0.0419539398");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0435701000, 0.0436532964, 0.0438859989, 0.0441592926, 0.0443595060, 0.0444705477, 0.0445384517", \
                        "0.0434552199, 0.0435939324, 0.0438266917, 0.0440995360, 0.0442992585, 0.0444102730, 0.0444781903", \
                        "0.0432906158, 0.0434265614, 0.0436592838, 0.0439321818, 0.0441323086, 0.0442432650, 0.0443111941", \
                        "0.0429561472, 0.0430848847, 0.0433175969, 0.0435904631, 0.0437902909, 0.0439011203, 0.0439692514", \
                        "0.0426532367, 0.0427705051, 0.0430032382, 0.0432760072, 0.0434751928, 0.0435863268, 0.0436548738", \
                        "0.0426660745, 0.0427605229, 0.0429944380, 0.0432664335, 0.0434646048, 0.0435759115, 0.0436450772", \
                        "0.0434049178, 0.0435845605, 0.0437861578, 0.0439824740, 0.0441733732, 0.0442840031, 0.0443538243");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3002633683, 0.3093818729, 0.3304468404, 0.3817230039, 0.5121527684, 0.8495558874, 1.7315588343", \
                        "0.3050521091, 0.3141020907, 0.3351837212, 0.3864905729, 0.5169162419, 0.8543100091, 1.7363154780", \
                        "0.3162761415, 0.3253957871, 0.3464607310, 0.3977368243, 0.5281664624, 0.8655698723, 1.7475732517", \
                        "0.3415793468, 0.3506912780, 0.3717518896, 0.4230301381, 0.5534488050, 0.8908492116, 1.7728515163", \
                        "0.3884126337, 0.3975264418, 0.4185934585, 0.4698692125, 0.6003028843, 0.9377265928, 1.8197320438", \
                        "0.4530833022, 0.4621550294, 0.4832266068, 0.5345292391, 0.6649590320, 1.0023949302, 1.8844119357", \
                        "0.5281016804, 0.5372036045, 0.5582621530, 0.6095159219, 0.7399347811, 1.0774199682, 1.9594745087");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0319768088, 0.0407647611, 0.0653807533, 0.1337059722, 0.3165284966, 0.7972647415, 2.0585348695", \
                        "0.0319742558, 0.0405430691, 0.0653431632, 0.1336771370, 0.3165245130, 0.7972593050, 2.0585390203", \
                        "0.0319883640, 0.0407560866, 0.0653822114, 0.1337071653, 0.3165274215, 0.7972645655, 2.0585356247", \
                        "0.0314052682, 0.0409771653, 0.0652365475, 0.1336556261, 0.3165514634, 0.7972713597, 2.0585339249", \
                        "0.0321112873, 0.0405270100, 0.0653692526, 0.1337169018, 0.3165055808, 0.7972594710, 2.0585399579", \
                        "0.0320723376, 0.0404614140, 0.0653715699, 0.1337073307, 0.3165447998, 0.7972724876, 2.0585370459", \
                        "0.0315677643, 0.0410011948, 0.0652687670, 0.1336061943, 0.3165635153, 0.7972906080, 2.0585431377");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3346210177, 0.3411507918, 0.3545531633, 0.3810089400, 0.4379979426, 0.5767375856, 0.9373329475", \
                        "0.3392978319, 0.3459850078, 0.3592762201, 0.3857964899, 0.4427663098, 0.5815124312, 0.9421079537", \
                        "0.3504402989, 0.3569609852, 0.3703728099, 0.3968245127, 0.4538139308, 0.5925536453, 0.9531492590", \
                        "0.3751989560, 0.3817549655, 0.3951553141, 0.4216526320, 0.4786341443, 0.6173722532, 0.9779731175", \
                        "0.4204127462, 0.4268708300, 0.4403278369, 0.4667662613, 0.5237562839, 0.6624964604, 1.0230947291", \
                        "0.4818712279, 0.4883770322, 0.5018141712, 0.5282868524, 0.5852704594, 0.7240235671, 1.0846219160", \
                        "0.5513922958, 0.5580385683, 0.5713932300, 0.5979139270, 0.6548828440, 0.7936391791, 1.1542424531");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0239869389, 0.0278735666, 0.0376829958, 0.0626851250, 0.1288776533, 0.3095865959, 0.7929395348", \
                        "0.0241501119, 0.0283871425, 0.0381347652, 0.0627535530, 0.1288865762, 0.3096288439, 0.7929260430", \
                        "0.0239805576, 0.0278298778, 0.0376927572, 0.0627006561, 0.1288738303, 0.3095844233, 0.7929396476", \
                        "0.0236240436, 0.0277855657, 0.0379754339, 0.0628874027, 0.1287481057, 0.3096051119, 0.7929281203", \
                        "0.0237924855, 0.0276273961, 0.0377390842, 0.0628010352, 0.1288268498, 0.3095653745, 0.7929387204", \
                        "0.0234583037, 0.0277207344, 0.0378153805, 0.0627824334, 0.1288957724, 0.3096383042, 0.7929311216", \
                        "0.0239890454, 0.0282160437, 0.0381432053, 0.0628677966, 0.1288476617, 0.3096363474, 0.7929199446");
                }
            }
        }
    }
}
