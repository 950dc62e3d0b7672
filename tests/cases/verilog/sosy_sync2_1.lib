/* lib/tt/sosy_dfxmh_1.lib with cell and library renamed to sosy_sync2_1 and ff IQ1 (next_state D) added ahead of ff IQ, whose next_state is now IQ1 */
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
        area : 23.772800000;
        cell_leakage_power : 0.5192612211;
        leakage_power () {
            value : 0.6029942941;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.8112046184;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.2273781611;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.4354700375;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.4354421186;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.5965033748;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.4420772439;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.6030199205;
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
                    values("0.0195218358, 0.0194644570, 0.0193214123, 0.0190148007, 0.0186877394, 0.0186162985, 0.0192000713");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0264113153, 0.0263288410, 0.0261413938, 0.0259306746, 0.0256971008, 0.0256682382, 0.0262509066");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0195334441, 0.0194757221, 0.0193325385, 0.0190287571, 0.0187016720, 0.0186205461, 0.0191887023");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0264136368, 0.0263322962, 0.0261466538, 0.0259378017, 0.0257087526, 0.0256861653, 0.0262758228");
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
                    values("0.0149761287, 0.0149003143, 0.0147857090, 0.0146987007, 0.0146584760, 0.0149088289, 0.0159402068");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218815530, 0.0218218118, 0.0216805016, 0.0215557222, 0.0215196122, 0.0218698302, 0.0230753031");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0005132229, 0.0003961931, 0.0002088293, 0.0000727464, 0.0000831883, 0.0004007801, 0.0014679405");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059456013, 0.0058228710, 0.0056857377, 0.0056413781, 0.0057161989, 0.0060524659, 0.0070568872");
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
            max_transition : 2.0585430943;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0413904796, 0.0414664188, 0.0416264773, 0.0419046560, 0.0422261354, 0.0424093789, 0.0422480455", \
                        "0.0413292491, 0.0414063646, 0.0415669755, 0.0418269851, 0.0421668985, 0.0423498507, 0.0421903958", \
                        "0.0411870121, 0.0412681374, 0.0414291052, 0.0417070925, 0.0420292722, 0.0422135388, 0.0420559383", \
                        "0.0408420387, 0.0409176936, 0.0410811408, 0.0413597043, 0.0416811154, 0.0418676190, 0.0417150841", \
                        "0.0404129290, 0.0404896049, 0.0406502735, 0.0409283370, 0.0412514759, 0.0414426033, 0.0413033266", \
                        "0.0402342440, 0.0403119840, 0.0404728927, 0.0407486735, 0.0410704554, 0.0412734246, 0.0411732602", \
                        "0.0407059539, 0.0407804124, 0.0409374552, 0.0412074185, 0.0415277607, 0.0417470600, 0.0417296987");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0435327127, 0.0436494164, 0.0438741169, 0.0441393477, 0.0443429619, 0.0444598562, 0.0445335767", \
                        "0.0434679302, 0.0435919490, 0.0438096846, 0.0440585792, 0.0442819473, 0.0443987782, 0.0444709349", \
                        "0.0432900438, 0.0434190646, 0.0436420357, 0.0439097285, 0.0441132085, 0.0442302286, 0.0443013707", \
                        "0.0429398067, 0.0430650487, 0.0432937653, 0.0435647541, 0.0437684492, 0.0438847074, 0.0439564972", \
                        "0.0426132217, 0.0427422396, 0.0429745260, 0.0432476452, 0.0434507558, 0.0435668553, 0.0436383238", \
                        "0.0426036375, 0.0427297849, 0.0429631299, 0.0432356610, 0.0434367330, 0.0435519590, 0.0436240726", \
                        "0.0433219648, 0.0434476218, 0.0436786323, 0.0439486545, 0.0441432511, 0.0442553074, 0.0443268708");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3002654578, 0.3093835262, 0.3304472742, 0.3817200578, 0.5121409869, 0.8495226972, 1.7314820423", \
                        "0.3050541330, 0.3141036030, 0.3351839705, 0.3865455321, 0.5169041525, 0.8542764567, 1.7362382042", \
                        "0.3162849879, 0.3253968553, 0.3464605003, 0.3977331652, 0.5281537328, 0.8655359476, 1.7474950431", \
                        "0.3415797923, 0.3506912398, 0.3717505741, 0.4230255323, 0.5534357796, 0.8908156952, 1.7727752508", \
                        "0.3884109469, 0.3975243695, 0.4185903752, 0.4698634757, 0.6002902483, 0.9376975097, 1.8196671149", \
                        "0.4530801258, 0.4621517754, 0.4832227487, 0.5345241929, 0.6649507968, 1.0023784412, 1.8843764588", \
                        "0.5281051874, 0.5372072430, 0.5582659908, 0.6095203805, 0.7399403401, 1.0774279908, 1.9594866584");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0319771900, 0.0407645141, 0.0653807422, 0.1337059008, 0.3165286568, 0.7972649634, 2.0585355067", \
                        "0.0319740193, 0.0405434456, 0.0653431382, 0.1336754701, 0.3165242964, 0.7972590697, 2.0585388261", \
                        "0.0319896686, 0.0407559142, 0.0653821828, 0.1337070821, 0.3165275963, 0.7972677971, 2.0585348576", \
                        "0.0314053144, 0.0409771435, 0.0652363583, 0.1336554143, 0.3165514325, 0.7972713215, 2.0585337004", \
                        "0.0321111353, 0.0405274412, 0.0653693077, 0.1337168492, 0.3165058109, 0.7972596892, 2.0585401889", \
                        "0.0320725577, 0.0404604058, 0.0653715094, 0.1337071400, 0.3165448442, 0.7972725018, 2.0585369706", \
                        "0.0315665242, 0.0410014018, 0.0652683463, 0.1336064121, 0.3165635268, 0.7972906250, 2.0585430943");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3346177749, 0.3411486322, 0.3545561084, 0.3810242671, 0.4380394128, 0.5768242614, 0.9374767454", \
                        "0.3392972574, 0.3459848423, 0.3592794671, 0.3858698756, 0.4428057925, 0.5815963525, 0.9422486052", \
                        "0.3504519693, 0.3569622152, 0.3703758449, 0.3968367654, 0.4538501548, 0.5926376736, 0.9532839302", \
                        "0.3751993763, 0.3817548404, 0.3951568823, 0.4216623737, 0.4786662880, 0.6174452237, 0.9780993303", \
                        "0.4204113206, 0.4268691794, 0.4403281882, 0.4667737465, 0.5237821816, 0.6625579364, 1.0232044333", \
                        "0.4818708362, 0.4883764633, 0.5018149561, 0.5282927352, 0.5852901793, 0.7240721305, 1.0847118286", \
                        "0.5513903465, 0.5580367905, 0.5713926862, 0.5979167118, 0.6548956724, 0.7936732951, 1.1543095322");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0239843702, 0.0278720415, 0.0376847349, 0.0626877009, 0.1288876330, 0.3095988924, 0.7929430124", \
                        "0.0241486034, 0.0283864215, 0.0381368890, 0.0627662915, 0.1288936755, 0.3096391689, 0.7929285211", \
                        "0.0239793220, 0.0278295358, 0.0376943524, 0.0627033639, 0.1288832633, 0.3095716334, 0.7929430472", \
                        "0.0236223902, 0.0277849306, 0.0379771126, 0.0628911511, 0.1287542935, 0.3096135423, 0.7929323829", \
                        "0.0237899573, 0.0276269006, 0.0377404993, 0.0628038994, 0.1288353452, 0.3095728134, 0.7929420594", \
                        "0.0234561880, 0.0277201375, 0.0378164932, 0.0627858826, 0.1289013216, 0.3096463361, 0.7929333980", \
                        "0.0239883570, 0.0282156676, 0.0381438589, 0.0628698373, 0.1288512895, 0.3096422600, 0.7929216497");
                }
            }
        }
    }
}
