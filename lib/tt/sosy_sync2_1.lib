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
        area : 38.787200000;
        cell_leakage_power : 1.0202846568;
        leakage_power () {
            value : 1.1041849435;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.3123346410;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.7285084536;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.9366593501;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.9363603892;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.0973598030;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.9429347303;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 1.1039349435;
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
            capacitance : 0.0021724356;
            rise_capacitance : 0.0021725134;
            fall_capacitance : 0.0021723578;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0347366218, 0.0346913230, 0.0345579085, 0.0341960075, 0.0337340005, 0.0334987034, 0.0339983490");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0436484017, 0.0435464755, 0.0433148740, 0.0430677260, 0.0428331903, 0.0427151426, 0.0433023911");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0355692095, 0.0355235400, 0.0353911263, 0.0350342835, 0.0345754741, 0.0343288088, 0.0348067971");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0429255942, 0.0428247390, 0.0425943528, 0.0423466945, 0.0421114734, 0.0419927948, 0.0425799529");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0552389460, 0.0551900049, 0.0550401084, 0.0546521000, 0.0542056322, 0.0540304446, 0.0546633553");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0692814439, 0.0691803420, 0.0689466042, 0.0686824878, 0.0683669331, 0.0682101202, 0.0691473020");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0536647679, 0.0536175221, 0.0534774854, 0.0530559310, 0.0524737970, 0.0521283154, 0.0525148337");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0605256800, 0.0604217473, 0.0601905821, 0.0599322365, 0.0596321104, 0.0594738049, 0.0606049280");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1454229167, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3872017008, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019113329;
            rise_capacitance : 0.0019113797;
            fall_capacitance : 0.0019112862;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0150127583, 0.0149407636, 0.0148240824, 0.0147327965, 0.0146835413, 0.0149245174, 0.0159480098");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218666992, 0.0218075720, 0.0216654439, 0.0215369972, 0.0214944562, 0.0218379733, 0.0230399289");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004957139, 0.0003809177, 0.0001939422, 0.0000566254, 0.0000665360, 0.0003834190, 0.0014491834");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059857379, 0.0058606192, 0.0057205753, 0.0056747677, 0.0057491558, 0.0060849780, 0.0070884329");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0896577148, 0.2077967773, 0.2939118652", \
                        "0.0081812988, 0.1161635254, 0.1890589844", \
                        "0.0055067871, 0.1078072266, 0.1751234863");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0802943359, 0.2879969727, 0.5770594727", \
                        "-0.0329869141, 0.1677882324, 0.4495570312", \
                        "-0.1103379395, 0.0868971680, 0.3637526367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0485505371, -0.1569155273, -0.2203589844", \
                        "0.0166905273, -0.0841700684, -0.1432215820", \
                        "0.0197617676, -0.0776503418, -0.1358778809");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0099402832, -0.1923438477, -0.4188703125", \
                        "0.1054966797, -0.0838593750, -0.3256501465", \
                        "0.1761643555, -0.0091633789, -0.2538228027");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0594152167;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0763610797, 0.0764354104, 0.0765996575, 0.0768915956, 0.0772260910, 0.0774214093, 0.0772923914", \
                        "0.0763046920, 0.0763826175, 0.0765474833, 0.0768230342, 0.0771768275, 0.0773720025, 0.0772441272", \
                        "0.0761497575, 0.0762295345, 0.0763968503, 0.0766905636, 0.0770243877, 0.0772213905, 0.0770934342", \
                        "0.0757067946, 0.0757856917, 0.0759564418, 0.0762505342, 0.0765836349, 0.0767805795, 0.0766581589", \
                        "0.0751478615, 0.0752280341, 0.0753999146, 0.0756947445, 0.0760260588, 0.0762275273, 0.0761158117", \
                        "0.0748706532, 0.0749498738, 0.0751179429, 0.0754057329, 0.0757360048, 0.0759488513, 0.0758752498", \
                        "0.0753848919, 0.0754612138, 0.0756165399, 0.0758942623, 0.0762216247, 0.0764521193, 0.0764618874");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0593187658, 0.0594451688, 0.0596710965, 0.0599427144, 0.0601518287, 0.0602681321, 0.0603328966", \
                        "0.0592725831, 0.0593931904, 0.0596246527, 0.0598960986, 0.0601039419, 0.0602202781, 0.0602842127", \
                        "0.0591250300, 0.0592463553, 0.0594749343, 0.0597463974, 0.0599548244, 0.0600696553, 0.0601340081", \
                        "0.0587320980, 0.0588549702, 0.0590804633, 0.0593516774, 0.0595599664, 0.0596733005, 0.0597383248", \
                        "0.0582696482, 0.0583904961, 0.0586187996, 0.0588887831, 0.0590949436, 0.0592097459, 0.0592736537", \
                        "0.0580782923, 0.0582038052, 0.0584292065, 0.0586982157, 0.0589015575, 0.0590154661, 0.0590797672", \
                        "0.0587080988, 0.0588320499, 0.0590571896, 0.0593234760, 0.0595195229, 0.0596297104, 0.0596937904");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3023116058, 0.3113859767, 0.3324829965, 0.3842017357, 0.5156742269, 0.8534626300, 1.7356391848", \
                        "0.3071982575, 0.3162599533, 0.3373632752, 0.3891262391, 0.5205238848, 0.8583208959, 1.7404898191", \
                        "0.3185536757, 0.3276236655, 0.3487280559, 0.4004647647, 0.5319357992, 0.8697340895, 1.7519026482", \
                        "0.3440822369, 0.3531887411, 0.3743073559, 0.4260113370, 0.5574758874, 0.8952844053, 1.7774569805", \
                        "0.3916917713, 0.4007361760, 0.4218757069, 0.4736118128, 0.6050772482, 0.9428900075, 1.8250664750", \
                        "0.4567747615, 0.4658716415, 0.4869929972, 0.5387018566, 0.6701841951, 1.0080370601, 1.8902460930", \
                        "0.5283835592, 0.5374762519, 0.5585948217, 0.6102856664, 0.7417773283, 1.0797150992, 1.9619706089");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0319205485, 0.0401830481, 0.0655110586, 0.1349812350, 0.3183298335, 0.7982500569, 2.0594058814", \
                        "0.0313046918, 0.0407735406, 0.0653893853, 0.1349409356, 0.3183491521, 0.7982600376, 2.0594027013", \
                        "0.0319204971, 0.0400966682, 0.0655182436, 0.1349736703, 0.3183325903, 0.7982451023, 2.0594053709", \
                        "0.0317949720, 0.0406458270, 0.0655797529, 0.1350081119, 0.3182949508, 0.7982376711, 2.0594078136", \
                        "0.0317203448, 0.0405694688, 0.0655089522, 0.1349002546, 0.3183458979, 0.7982577243, 2.0593995626", \
                        "0.0311562967, 0.0409013109, 0.0654156229, 0.1349859427, 0.3183447248, 0.7982533768, 2.0594040824", \
                        "0.0313195161, 0.0409236119, 0.0654042763, 0.1349603749, 0.3183485721, 0.7982844244, 2.0594152167");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3614729716, 0.3680176613, 0.3813671986, 0.4077700111, 0.4645953733, 0.6032410192, 0.9638003594", \
                        "0.3663624836, 0.3729524780, 0.3862602505, 0.4126344506, 0.4694677948, 0.6081142442, 0.9686699913", \
                        "0.3775965097, 0.3841328800, 0.3974895481, 0.4238907587, 0.4807163836, 0.6193604021, 0.9799209684", \
                        "0.4027054883, 0.4093572475, 0.4226294029, 0.4490554032, 0.5058707217, 0.6445248132, 1.0050819171", \
                        "0.4493525461, 0.4558411601, 0.4692340287, 0.4956126519, 0.5524405051, 0.6910849863, 1.0516438673", \
                        "0.5132410754, 0.5197078988, 0.5331182634, 0.5594570064, 0.6162818264, 0.7549405633, 1.1154966755", \
                        "0.5832691729, 0.5898199188, 0.6031883411, 0.6295894977, 0.6864072771, 0.8250618991, 1.1856299383");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0236462618, 0.0277877356, 0.0379359504, 0.0627240387, 0.1285534473, 0.3095905697, 0.7934756642", \
                        "0.0239959091, 0.0281564911, 0.0375965026, 0.0624280555, 0.1286877936, 0.3095804726, 0.7934929460", \
                        "0.0236117752, 0.0277796008, 0.0379133221, 0.0627243082, 0.1285490248, 0.3095902925, 0.7934798884", \
                        "0.0241166969, 0.0283424353, 0.0381047145, 0.0626287329, 0.1286716102, 0.3096140574, 0.7934767182", \
                        "0.0234658346, 0.0277349556, 0.0377919639, 0.0627090192, 0.1285284667, 0.3095788008, 0.7934885631", \
                        "0.0239387653, 0.0276147021, 0.0374904938, 0.0627518159, 0.1286775203, 0.3096212960, 0.7934756324", \
                        "0.0236500361, 0.0278095960, 0.0379411444, 0.0627392796, 0.1285705792, 0.3096135906, 0.7934998486");
                }
            }
        }
    }
}
