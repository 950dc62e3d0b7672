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
            capacitance : 0.0038778475;
            rise_capacitance : 0.0038779241;
            fall_capacitance : 0.0038777709;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0345024603, 0.0344023003, 0.0341388932, 0.0336090055, 0.0330228497, 0.0328344711, 0.0336451851");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0496784518, 0.0494933489, 0.0491260229, 0.0487222273, 0.0483039234, 0.0481948680, 0.0489922884");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0353271483, 0.0352260796, 0.0349653332, 0.0344478609, 0.0338699766, 0.0336718197, 0.0344611251");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0489532844, 0.0487705543, 0.0484038236, 0.0479981228, 0.0475774733, 0.0474658660, 0.0482608138");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0544191428, 0.0543140067, 0.0540320592, 0.0534938339, 0.0529596597, 0.0528741300, 0.0538519476");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0714720158, 0.0712906697, 0.0709221962, 0.0704946510, 0.0700041180, 0.0699641277, 0.0710029452");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0533383967, 0.0532361292, 0.0529736725, 0.0523850492, 0.0516773543, 0.0513748548, 0.0520734035");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0651098837, 0.0649299533, 0.0645568186, 0.0641277575, 0.0636080081, 0.0633948236, 0.0642788836");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1559729167, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2481517008, 0.8333333333, 2.5000000000");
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
                    values("0.0151610661, 0.0150848896, 0.0149720519, 0.0148814741, 0.0148347189, 0.0150758777, 0.0160988096");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0217254289, 0.0216680398, 0.0215291890, 0.0214012672, 0.0213554186, 0.0216931008, 0.0228919524");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004119482, 0.0002957291, 0.0001088292, -0.0000284591, -0.0000182454, 0.0002998648, 0.0013676165");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0060695646, 0.0059454271, 0.0058066128, 0.0057612621, 0.0058359850, 0.0061729250, 0.0071786876");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0910327148, 0.2094967773, 0.2958618652", \
                        "0.0074812988, 0.1155635254, 0.1889089844", \
                        "0.0044817871, 0.1067322266, 0.1742234863");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0924193359, 0.3010969727, 0.5887344727", \
                        "-0.0206619141, 0.1815382324, 0.4637320312", \
                        "-0.0953629395, 0.1037971680, 0.3815776367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0464005371, -0.1551655273, -0.2181089844", \
                        "0.0173905273, -0.0833700684, -0.1422715820", \
                        "0.0200867676, -0.0772503418, -0.1352278809");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0147152832, -0.1997438477, -0.4245453125", \
                        "0.0950966797, -0.0950093750, -0.3377501465", \
                        "0.1610643555, -0.0250133789, -0.2701228027");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0595113332;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0756834480, 0.0757588166, 0.0759252662, 0.0762192165, 0.0765523900, 0.0767415952, 0.0766080729", \
                        "0.0755794964, 0.0756542598, 0.0758208658, 0.0760787501, 0.0764464805, 0.0766358482, 0.0765024857", \
                        "0.0752886942, 0.0753743909, 0.0755417780, 0.0758362436, 0.0761679350, 0.0763577630, 0.0762254503", \
                        "0.0746949072, 0.0747742126, 0.0749437850, 0.0752387005, 0.0755691177, 0.0757588398, 0.0756307053", \
                        "0.0740308961, 0.0741101549, 0.0742803180, 0.0745734454, 0.0749031472, 0.0750971552, 0.0749806923", \
                        "0.0738300400, 0.0739078761, 0.0740745479, 0.0743607932, 0.0746871851, 0.0748920016, 0.0748126071", \
                        "0.0746757855, 0.0747490021, 0.0749089109, 0.0751871454, 0.0755094010, 0.0757302496, 0.0757317393");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0584958828, 0.0586195645, 0.0588546560, 0.0591277068, 0.0593330218, 0.0594415699, 0.0595025257", \
                        "0.0583907143, 0.0585171667, 0.0587501113, 0.0590243979, 0.0592278684, 0.0593367559, 0.0593966130", \
                        "0.0581118386, 0.0582377354, 0.0584684298, 0.0587412751, 0.0589461374, 0.0590535533, 0.0591130184", \
                        "0.0575607989, 0.0576878035, 0.0579167848, 0.0581895582, 0.0583942535, 0.0585010642, 0.0585603309", \
                        "0.0570090187, 0.0571353676, 0.0573647486, 0.0576359586, 0.0578401957, 0.0579485644, 0.0580083128", \
                        "0.0569045525, 0.0570302185, 0.0572599370, 0.0575299632, 0.0577319229, 0.0578412781, 0.0579015542", \
                        "0.0578696571, 0.0579955648, 0.0582250582, 0.0584926323, 0.0586879686, 0.0587953476, 0.0588561103");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2973648147, 0.3064517251, 0.3275470675, 0.3792638500, 0.5105458313, 0.8483690172, 1.7305586308", \
                        "0.3022452045, 0.3113422956, 0.3324463080, 0.3842014180, 0.5154752359, 0.8532995261, 1.7354931707", \
                        "0.3136510529, 0.3227412693, 0.3438432808, 0.3955628657, 0.5268441847, 0.8646625227, 1.7468579794", \
                        "0.3390780011, 0.3481390234, 0.3692546856, 0.4209957257, 0.5522852984, 0.8901091603, 1.7723032333", \
                        "0.3853722788, 0.3944817461, 0.4155939174, 0.4673186891, 0.5986234585, 0.9364729758, 1.8186726832", \
                        "0.4479952448, 0.4571113577, 0.4782277611, 0.5299579474, 0.6613023997, 0.9991890142, 1.8814164411", \
                        "0.5154609190, 0.5245288307, 0.5456496690, 0.5973991629, 0.7287641701, 1.0667449568, 1.9490397979");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0312040884, 0.0409180326, 0.0654961032, 0.1348685646, 0.3181860505, 0.7983203691, 2.0594856523", \
                        "0.0319963410, 0.0405070334, 0.0656684733, 0.1348951570, 0.3181556745, 0.7983054808, 2.0594872428", \
                        "0.0312634465, 0.0409251932, 0.0655360294, 0.1348784568, 0.3181834121, 0.7983215952, 2.0594861519", \
                        "0.0316848241, 0.0407289699, 0.0655722180, 0.1347840363, 0.3181975722, 0.7983232977, 2.0594812233", \
                        "0.0314576411, 0.0409280067, 0.0656198235, 0.1349078260, 0.3181915451, 0.7983210290, 2.0594872193", \
                        "0.0315489434, 0.0409486193, 0.0656541058, 0.1348599360, 0.3182426008, 0.7983329906, 2.0594822622", \
                        "0.0320608690, 0.0404835025, 0.0656689861, 0.1348610955, 0.3182382882, 0.7983900594, 2.0595113332");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3303970903, 0.3369886673, 0.3503195619, 0.3767457741, 0.4335496312, 0.5722016677, 0.9327889490", \
                        "0.3354457892, 0.3419575234, 0.3553345685, 0.3817009895, 0.4385236907, 0.5771678897, 0.9377546290", \
                        "0.3467169043, 0.3532910944, 0.3666357819, 0.3930582842, 0.4498653859, 0.5885144017, 0.9491031764", \
                        "0.3722911100, 0.3789587867, 0.3922275998, 0.4186551519, 0.4754581836, 0.6141102877, 0.9746967076", \
                        "0.4187105180, 0.4252453057, 0.4386170130, 0.4650179032, 0.5218299125, 0.6604740250, 1.0210630612", \
                        "0.4810530745, 0.4875955378, 0.5009652506, 0.5273671864, 0.5841782604, 0.7228371050, 1.0834197124", \
                        "0.5478315068, 0.5545033124, 0.5677666237, 0.5941553586, 0.6509606522, 0.7896168790, 1.1502040683");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0238213259, 0.0279878511, 0.0380104227, 0.0626807073, 0.1285686100, 0.3096237667, 0.7935329529", \
                        "0.0239606995, 0.0278148350, 0.0376143891, 0.0625130838, 0.1286261979, 0.3095826734, 0.7935560612", \
                        "0.0237471949, 0.0278821786, 0.0379803317, 0.0626914697, 0.1285464051, 0.3096228004, 0.7935407972", \
                        "0.0241244761, 0.0283436633, 0.0380568604, 0.0625590990, 0.1286556930, 0.3096352021, 0.7935418510", \
                        "0.0235434500, 0.0277374397, 0.0378594428, 0.0626965260, 0.1285180899, 0.3096091207, 0.7935464290", \
                        "0.0235746695, 0.0277522999, 0.0378821121, 0.0624775165, 0.1286517773, 0.3096367981, 0.7935493465", \
                        "0.0241179065, 0.0282962521, 0.0377782409, 0.0624197467, 0.1286897251, 0.3096282747, 0.7935673456");
                }
            }
        }
    }
}
