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
        cell_leakage_power : 1.0286571595;
        leakage_power () {
            value : 1.1126086052;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.3207595018;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.7369345134;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.9450832117;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.9446815330;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.1056803473;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.9512548749;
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
            capacitance : 0.0038063101;
            rise_capacitance : 0.0038064331;
            fall_capacitance : 0.0038061871;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0345454801, 0.0344473376, 0.0341901137, 0.0336694033, 0.0330892057, 0.0329022579, 0.0337026572");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0495147555, 0.0493424142, 0.0489839138, 0.0485874288, 0.0481711861, 0.0480572103, 0.0488362584");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0353706321, 0.0352715848, 0.0350170689, 0.0345084498, 0.0339363808, 0.0337395161, 0.0345184386");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0487894491, 0.0486193410, 0.0482615884, 0.0478628531, 0.0474447789, 0.0473283705, 0.0481047173");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0544637830, 0.0543604421, 0.0540855433, 0.0535560513, 0.0530275767, 0.0529434139, 0.0539111628");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0713079368, 0.0711389647, 0.0707797971, 0.0703594015, 0.0698710696, 0.0698259868, 0.0708467688");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0533767035, 0.0532772273, 0.0530203613, 0.0524419694, 0.0517420220, 0.0514394152, 0.0521303024");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0649465226, 0.0647784709, 0.0644145774, 0.0639925585, 0.0634760013, 0.0632579903, 0.0641241284");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1569229167, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2473767008, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0018989459;
            rise_capacitance : 0.0018990019;
            fall_capacitance : 0.0018988900;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0151610178, 0.0150848585, 0.0149720138, 0.0148814262, 0.0148347008, 0.0150758689, 0.0160988067");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0217251810, 0.0216677898, 0.0215289510, 0.0214010340, 0.0213551881, 0.0216928774, 0.0228917305");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004119388, 0.0002957282, 0.0001088292, -0.0000284578, -0.0000182465, 0.0002998709, 0.0013676216");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0060695693, 0.0059454044, 0.0058065928, 0.0057612538, 0.0058359834, 0.0061729263, 0.0071786900");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0906327148, 0.2091467773, 0.2954868652", \
                        "0.0065812988, 0.1146135254, 0.1878589844", \
                        "0.0019817871, 0.1041822266, 0.1715734863");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0919693359, 0.3006219727, 0.5882594727", \
                        "-0.0221119141, 0.1800882324, 0.4622070312", \
                        "-0.0985879395, 0.1005221680, 0.3782026367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0464005371, -0.1551155273, -0.2180089844", \
                        "0.0182405273, -0.0824700684, -0.1413715820", \
                        "0.0224367676, -0.0748503418, -0.1328278809");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0145152832, -0.1995438477, -0.4246703125", \
                        "0.0963966797, -0.0937343750, -0.3365251465", \
                        "0.1634143555, -0.0220633789, -0.2672728027");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0595130637;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0757231481, 0.0757985473, 0.0759649220, 0.0762586290, 0.0765918139, 0.0767812759, 0.0766477461", \
                        "0.0756208136, 0.0756955467, 0.0758623384, 0.0761209750, 0.0764879395, 0.0766773590, 0.0765443674", \
                        "0.0753372731, 0.0754231438, 0.0755906269, 0.0758849293, 0.0762167693, 0.0764065748, 0.0762742931", \
                        "0.0747540328, 0.0748332221, 0.0750030532, 0.0752979221, 0.0756285216, 0.0758183821, 0.0756896936", \
                        "0.0740975341, 0.0741766891, 0.0743468061, 0.0746395193, 0.0749697556, 0.0751637502, 0.0750471001", \
                        "0.0738983857, 0.0739759845, 0.0741424134, 0.0744276785, 0.0747544237, 0.0749592105, 0.0748795136", \
                        "0.0747320942, 0.0748050137, 0.0749655296, 0.0752435164, 0.0755663042, 0.0757874914, 0.0757888299");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0585402816, 0.0586641574, 0.0588990309, 0.0591722237, 0.0593777891, 0.0594862568, 0.0595472248", \
                        "0.0584370838, 0.0585629085, 0.0587961964, 0.0590704383, 0.0592737027, 0.0593827472, 0.0594425815", \
                        "0.0581651380, 0.0582909398, 0.0585216070, 0.0587945643, 0.0589999208, 0.0591073308, 0.0591668115", \
                        "0.0576229961, 0.0577497457, 0.0579782891, 0.0582515738, 0.0584563397, 0.0585632980, 0.0586225401", \
                        "0.0570766786, 0.0572021087, 0.0574320404, 0.0577036008, 0.0579086586, 0.0580169608, 0.0580766628", \
                        "0.0569733365, 0.0570986210, 0.0573293859, 0.0575997038, 0.0578018004, 0.0579112190, 0.0579715521", \
                        "0.0579306072, 0.0580557644, 0.0582851088, 0.0585526489, 0.0587478327, 0.0588552706, 0.0589160640");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2978974642, 0.3069903427, 0.3280858721, 0.3797982528, 0.5110802175, 0.8489083849, 1.7310971130", \
                        "0.3027746549, 0.3118668710, 0.3329688320, 0.3847446679, 0.5160087549, 0.8538293512, 1.7360254275", \
                        "0.3141953338, 0.3232923367, 0.3443951265, 0.3961125263, 0.5273942654, 0.8652167091, 1.7474102481", \
                        "0.3396919865, 0.3487651932, 0.3698755760, 0.4216088864, 0.5528970474, 0.8907221383, 1.7729140666", \
                        "0.3863539440, 0.3954675481, 0.4165849581, 0.4683072585, 0.5996145910, 0.9374682247, 1.8196683090", \
                        "0.4497980795, 0.4589164805, 0.4800371872, 0.5317641231, 0.6631274057, 1.0010146191, 1.8832400141", \
                        "0.5188450316, 0.5279537495, 0.5490628262, 0.6007722600, 0.7321273382, 1.0701139007, 1.9524046272");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0312857086, 0.0409246047, 0.0655570822, 0.1348831024, 0.3181815719, 0.7983188286, 2.0594864105", \
                        "0.0320213864, 0.0403763195, 0.0656409314, 0.1348868537, 0.3181643661, 0.7983091341, 2.0594866778", \
                        "0.0313657913, 0.0409188888, 0.0655919113, 0.1348904537, 0.3181779536, 0.7983206380, 2.0594868128", \
                        "0.0315309390, 0.0408176536, 0.0655288482, 0.1348167859, 0.3181972158, 0.7983234550, 2.0594828143", \
                        "0.0317357096, 0.0408527683, 0.0656786262, 0.1349152415, 0.3181713166, 0.7983145045, 2.0594877861", \
                        "0.0319579237, 0.0407425929, 0.0657180103, 0.1348355432, 0.3182379964, 0.7983346523, 2.0594828799", \
                        "0.0313218057, 0.0410042186, 0.0655206795, 0.1348889714, 0.3182365218, 0.7983876888, 2.0595130637");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3309709020, 0.3375344232, 0.3508848527, 0.3773041358, 0.4341134183, 0.5727606317, 0.9333482362", \
                        "0.3359812058, 0.3425350811, 0.3558745541, 0.3822542671, 0.4390760155, 0.5777210198, 0.9383072575", \
                        "0.3473048223, 0.3538495581, 0.3672137143, 0.3936268754, 0.4504394074, 0.5890835595, 0.9496745655", \
                        "0.3729157902, 0.3795606657, 0.3928472825, 0.4192806880, 0.4760831085, 0.6147363741, 0.9753231757", \
                        "0.4197605153, 0.4262290839, 0.4396370873, 0.4660101453, 0.5228280889, 0.6614739189, 1.0220607630", \
                        "0.4829556839, 0.4894086768, 0.5028337050, 0.5291788957, 0.5859889319, 0.7246513047, 1.0852351467", \
                        "0.5511424628, 0.5577835764, 0.5710888005, 0.5975138404, 0.6543055015, 0.7929678643, 1.1535564243");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0237036676, 0.0278169734, 0.0379577198, 0.0626933973, 0.1285392770, 0.3096178430, 0.7935369096", \
                        "0.0239690580, 0.0279977860, 0.0375760158, 0.0624475814, 0.1286470822, 0.3095950434, 0.7935558469", \
                        "0.0236241630, 0.0277587601, 0.0379137527, 0.0626952090, 0.1285301381, 0.3096157684, 0.7935442900", \
                        "0.0240414883, 0.0282611608, 0.0380658322, 0.0626168119, 0.1286338476, 0.3096348444, 0.7935368289", \
                        "0.0235627844, 0.0276594741, 0.0376709149, 0.0626612001, 0.1285286560, 0.3095898052, 0.7935521545", \
                        "0.0238085945, 0.0276000515, 0.0376706613, 0.0626399941, 0.1286570874, 0.3096443217, 0.7935376676", \
                        "0.0240195662, 0.0282375169, 0.0380827870, 0.0626525593, 0.1286362522, 0.3096455269, 0.7935460760");
                }
            }
        }
    }
}
