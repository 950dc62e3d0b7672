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
        cell_leakage_power : 0.4855802557;
        leakage_power () {
            value : 0.5373745074;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.8112040914;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1600156382;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.4337280160;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.4337037354;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.5308819134;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.4403366546;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.5373974890;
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
            capacitance : 0.0018735944;
            rise_capacitance : 0.0018734754;
            fall_capacitance : 0.0018737134;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0194240720, 0.0193407779, 0.0191746604, 0.0188535212, 0.0185192132, 0.0184604590, 0.0190709851");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0262841188, 0.0262034182, 0.0260035500, 0.0257823918, 0.0255316758, 0.0255133855, 0.0261179170");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0195443926, 0.0194649571, 0.0193003300, 0.0189780263, 0.0186523828, 0.0185903413, 0.0191892065");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0261522925, 0.0260714035, 0.0258692383, 0.0256515293, 0.0254126864, 0.0253991438, 0.0260099507");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1559641520, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2170458171, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0019149436;
            rise_capacitance : 0.0019148101;
            fall_capacitance : 0.0019150772;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0150558265, 0.0149953327, 0.0148895945, 0.0148001457, 0.0147426319, 0.0149812503, 0.0160219845");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0218640883, 0.0217955478, 0.0216589030, 0.0215165803, 0.0214845092, 0.0218315477, 0.0230570579");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0004861379, 0.0003466130, 0.0001583893, 0.0000288833, 0.0000464913, 0.0003751649, 0.0014701086");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0059727298, 0.0058556161, 0.0057332250, 0.0056773744, 0.0057548596, 0.0060957198, 0.0071142040");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0752923828, 0.1914062500, 0.2738092285", \
                        "0.0067749023, 0.1129760742, 0.1791076660", \
                        "0.0024414062, 0.1048333984, 0.1658020020");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0781386230, 0.2869704102, 0.5699933594", \
                        "-0.0253685547, 0.1745520996, 0.4511884277", \
                        "-0.0924572266, 0.1020007812, 0.3723865234");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0441949707, -0.1492919922, -0.2065124512", \
                        "0.0119518555, -0.0880792480, -0.1409912109", \
                        "0.0123485840, -0.0858819824, -0.1384582520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0158937988, -0.2008913574, -0.4258029785", \
                        "0.0880351074, -0.0982247070, -0.3380539063", \
                        "0.1515282227, -0.0292854980, -0.2681686523");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 1.7144374399;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0413610129, 0.0414366858, 0.0415723538, 0.0418156608, 0.0421003231, 0.0423387814, 0.0424034069", \
                        "0.0412847499, 0.0413750419, 0.0414742879, 0.0416974285, 0.0420565027, 0.0422551943, 0.0423500969", \
                        "0.0410954929, 0.0411869785, 0.0413368680, 0.0415827741, 0.0418700466, 0.0420713586, 0.0421969838", \
                        "0.0407222945, 0.0407746849, 0.0409424671, 0.0411834277, 0.0414792231, 0.0416889641, 0.0418135940", \
                        "0.0402684155, 0.0403518468, 0.0405046361, 0.0407530259, 0.0410230086, 0.0412396138, 0.0413588200", \
                        "0.0401086952, 0.0401795431, 0.0403243511, 0.0405665695, 0.0408588005, 0.0410825831, 0.0411894552", \
                        "0.0405995048, 0.0406685007, 0.0408104045, 0.0410469052, 0.0413362481, 0.0415666613, 0.0416840067");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0426594565, 0.0427577073, 0.0429746198, 0.0432053618, 0.0434186054, 0.0435090377, 0.0435849168", \
                        "0.0425515874, 0.0427074961, 0.0429014566, 0.0431198402, 0.0433148020, 0.0434355503, 0.0435088586", \
                        "0.0424028836, 0.0425170880, 0.0427126807, 0.0429309296, 0.0431346853, 0.0432598628, 0.0433184861", \
                        "0.0420267191, 0.0421194255, 0.0423457340, 0.0425936573, 0.0427770235, 0.0428995390, 0.0429604563", \
                        "0.0417488755, 0.0418513691, 0.0420878968, 0.0423038952, 0.0425098596, 0.0426158347, 0.0426803799", \
                        "0.0417859013, 0.0419000446, 0.0421099310, 0.0423551570, 0.0425430754, 0.0426543600, 0.0427235159", \
                        "0.0425708855, 0.0426845035, 0.0428912619, 0.0431359316, 0.0433212673, 0.0434300413, 0.0434960080");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2786378415, 0.2860780708, 0.3032288147, 0.3455680962, 0.4541700846, 0.7363751968, 1.4741977871", \
                        "0.2833750257, 0.2908073775, 0.3080803504, 0.3504143244, 0.4589728661, 0.7411572671, 1.4789827523", \
                        "0.2946175816, 0.3020564130, 0.3192064954, 0.3615468816, 0.4701517722, 0.7523417182, 1.4901756393", \
                        "0.3197514519, 0.3270579310, 0.3443286790, 0.3865903684, 0.4952223263, 0.7774166248, 1.5152472615", \
                        "0.3655780732, 0.3730185587, 0.3901725393, 0.4325120365, 0.5411236799, 0.8233229988, 1.5611537826", \
                        "0.4285983627, 0.4360633461, 0.4532386180, 0.4955655203, 0.6041885992, 0.8863908383, 1.6242391146", \
                        "0.5014700565, 0.5089594700, 0.5261707359, 0.5684786174, 0.6770972666, 0.9593202794, 1.6972146980");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0263775762, 0.0334559912, 0.0536120336, 0.1102379741, 0.2625026087, 0.6633230476, 1.7144194966", \
                        "0.0269253865, 0.0338359870, 0.0537054316, 0.1101754048, 0.2625548115, 0.6633080464, 1.7144146654", \
                        "0.0263713830, 0.0334657907, 0.0536086952, 0.1102387008, 0.2625050466, 0.6633265926, 1.7144194264", \
                        "0.0265493283, 0.0338366576, 0.0538035989, 0.1101511504, 0.2625456682, 0.6633287723, 1.7144234183", \
                        "0.0263819236, 0.0334631487, 0.0536168911, 0.1102401859, 0.2625208797, 0.6633230798, 1.7144194421", \
                        "0.0263353284, 0.0336360210, 0.0535610785, 0.1100986985, 0.2625726115, 0.6633504964, 1.7144374399", \
                        "0.0263172783, 0.0338185607, 0.0536672491, 0.1102743985, 0.2625158567, 0.6633194202, 1.7144365331");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2984435188, 0.3042068679, 0.3157487474, 0.3389730595, 0.3891958766, 0.5126613903, 0.8345802968", \
                        "0.3032858144, 0.3088016111, 0.3204512490, 0.3438043271, 0.3939393149, 0.5174220610, 0.8393368781", \
                        "0.3142945426, 0.3200434115, 0.3315835242, 0.3548038037, 0.4050252399, 0.5285119851, 0.8504072376", \
                        "0.3393032185, 0.3448177238, 0.3565055005, 0.3797280538, 0.4299359994, 0.5534063916, 0.8753174983", \
                        "0.3838626133, 0.3895217783, 0.4011440393, 0.4243471466, 0.4745609381, 0.5980238119, 0.9199316759", \
                        "0.4442483666, 0.4497053241, 0.4613951175, 0.4846446331, 0.5348392418, 0.6582998874, 0.9802088492", \
                        "0.5117202165, 0.5174246689, 0.5290132069, 0.5522857361, 0.6024958473, 0.7259523420, 1.0478572620");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0205473145, 0.0235622806, 0.0324445521, 0.0537996900, 0.1110104655, 0.2691584210, 0.6919181038", \
                        "0.0195182499, 0.0239097249, 0.0321640917, 0.0538678253, 0.1109891368, 0.2691652951, 0.6919378839", \
                        "0.0205491723, 0.0235504847, 0.0324599236, 0.0537981813, 0.1110069015, 0.2691391146, 0.6919168242", \
                        "0.0197992246, 0.0234903390, 0.0325842549, 0.0537097498, 0.1108479660, 0.2691084529, 0.6919327534", \
                        "0.0203722264, 0.0231851739, 0.0325877597, 0.0537001020, 0.1109398681, 0.2691298060, 0.6919234068", \
                        "0.0193460211, 0.0236459978, 0.0325331083, 0.0537740661, 0.1109993921, 0.2691697718, 0.6919328754", \
                        "0.0203487693, 0.0237103967, 0.0321816892, 0.0537981106, 0.1110379507, 0.2691729352, 0.6919273196");
                }
            }
        }
    }
}
