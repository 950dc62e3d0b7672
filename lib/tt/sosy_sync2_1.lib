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
        cell_leakage_power : 1.0286721225;
        leakage_power () {
            value : 1.1126259913;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.3207770877;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.7369513000;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.9451009975;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.9446939231;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.1056933369;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.9512672650;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 1.1122670784;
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
                    values("0.0345193452, 0.0344186542, 0.0341553512, 0.0336269840, 0.0330443838, 0.0328638667, 0.0336822467");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0497268010, 0.0495422552, 0.0491744231, 0.0487655814, 0.0483392448, 0.0482167489, 0.0490022463");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0353951729, 0.0352924171, 0.0350299362, 0.0345110408, 0.0339314271, 0.0337340488, 0.0345275353");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0489724054, 0.0487917088, 0.0484272918, 0.0480208709, 0.0475994900, 0.0474841898, 0.0482727087");
                }
            }
            internal_power () {
                when : "!D&Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0544021567, 0.0542990450, 0.0540220639, 0.0534954816, 0.0529870141, 0.0529463386, 0.0539796462");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0715788488, 0.0713983045, 0.0710309892, 0.0706022600, 0.0701082650, 0.0700673619, 0.0711179471");
                }
            }
            internal_power () {
                when : "D&!Q";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0533451690, 0.0532437303, 0.0529847359, 0.0524049112, 0.0517150045, 0.0514448971, 0.0521879213");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0651229786, 0.0649478407, 0.0645826179, 0.0641636039, 0.0636618245, 0.0634738585, 0.0643902997");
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
                    values("0.0151610661, 0.0150848896, 0.0149720519, 0.0148814741, 0.0148347190, 0.0150758777, 0.0160988097");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0217254289, 0.0216680398, 0.0215291889, 0.0214012672, 0.0213554186, 0.0216931008, 0.0228919524");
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
                    values("0.0913327148, 0.2098967773, 0.2965618652", \
                        "0.0096312988, 0.1177135254, 0.1910589844", \
                        "0.0085817871, 0.1109322266, 0.1782734863");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0924193359, 0.3010969727, 0.5887344727", \
                        "-0.0194119141, 0.1827382324, 0.4651320312", \
                        "-0.0917129395, 0.1073971680, 0.3852776367");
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
                    values("-0.0145152832, -0.1990938477, -0.4232953125", \
                        "0.0950966797, -0.0950093750, -0.3377501465", \
                        "0.1610643555, -0.0250133789, -0.2701228027");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            max_transition : 2.0595113883;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0758274843, 0.0757903412, 0.0759779057, 0.0762955953, 0.0766545171, 0.0769027905, 0.0770739312", \
                        "0.0755545519, 0.0756902784, 0.0758732188, 0.0761917170, 0.0765503248, 0.0767984415, 0.0769696269", \
                        "0.0752893054, 0.0754109025, 0.0755981386, 0.0759157193, 0.0762745049, 0.0765230325, 0.0766943994", \
                        "0.0747148607, 0.0748182259, 0.0750036917, 0.0753217658, 0.0756804884, 0.0759293370, 0.0761007040", \
                        "0.0740992656, 0.0741580272, 0.0743441578, 0.0746610262, 0.0750207251, 0.0752710604, 0.0754418441", \
                        "0.0739552335, 0.0739500890, 0.0741354299, 0.0744503621, 0.0748104857, 0.0750652095, 0.0752363560", \
                        "0.0748509676, 0.0749498038, 0.0749927369, 0.0752698145, 0.0756326879, 0.0758971985, 0.0760701575");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0585341155, 0.0586398429, 0.0588707284, 0.0591424360, 0.0593426094, 0.0594456721, 0.0595065952", \
                        "0.0584144670, 0.0585360828, 0.0587666204, 0.0590390419, 0.0592390662, 0.0593421375, 0.0594029376", \
                        "0.0581341061, 0.0582565813, 0.0584871136, 0.0587587143, 0.0589587294, 0.0590616678, 0.0591225215", \
                        "0.0575846925, 0.0577094381, 0.0579396462, 0.0582105513, 0.0584102446, 0.0585136043, 0.0585747667", \
                        "0.0570380963, 0.0571646837, 0.0573933654, 0.0576635238, 0.0578627289, 0.0579675948, 0.0580297855", \
                        "0.0569516927, 0.0570680477, 0.0572969645, 0.0575652070, 0.0577628830, 0.0578697447, 0.0579333802", \
                        "0.0579437019, 0.0582864713, 0.0584467117, 0.0585558907, 0.0587259356, 0.0588337490, 0.0588993649");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2973399782, 0.3064351638, 0.3275465506, 0.3792830631, 0.5105867141, 0.8484534780, 1.7307120789", \
                        "0.3022255614, 0.3113299259, 0.3324473981, 0.3841806153, 0.5155165737, 0.8533837494, 1.7356464814", \
                        "0.3136354184, 0.3227351757, 0.3438467684, 0.3955805497, 0.5268838964, 0.8647525261, 1.7470122354", \
                        "0.3390745801, 0.3481380863, 0.3692592543, 0.4210108990, 0.5523214911, 0.8901879581, 1.7724494158", \
                        "0.3853707181, 0.3944815834, 0.4155972362, 0.4673302952, 0.5986529560, 0.9365381142, 1.8187952644", \
                        "0.4479940985, 0.4571110431, 0.4782295236, 0.5299647198, 0.6613200030, 0.9992268977, 1.8814885035", \
                        "0.5154596250, 0.5245273878, 0.5456489126, 0.5974009835, 0.7287672412, 1.0667503670, 1.9490493131");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0311994284, 0.0409177045, 0.0654963100, 0.1348693233, 0.3181846757, 0.7983196208, 2.0594858819", \
                        "0.0319952642, 0.0405100576, 0.0656686647, 0.1348954695, 0.3181553376, 0.7983055741, 2.0594870979", \
                        "0.0312617210, 0.0409252953, 0.0655366122, 0.1348789170, 0.3181820995, 0.7983186605, 2.0594863587", \
                        "0.0316856567, 0.0407288590, 0.0655720157, 0.1347849029, 0.3181968310, 0.7983230017, 2.0594816462", \
                        "0.0314570781, 0.0409279441, 0.0656200780, 0.1349080832, 0.3181906350, 0.7983205769, 2.0594873746", \
                        "0.0315485775, 0.0409486132, 0.0656542771, 0.1348598332, 0.3182425214, 0.7983330941, 2.0594821579", \
                        "0.0320610269, 0.0404831552, 0.0656690845, 0.1348612361, 0.3182383623, 0.7983901785, 2.0595113883");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.3303943276, 0.3369875012, 0.3503189674, 0.3767420519, 0.4335322394, 0.5721400747, 0.9326372531", \
                        "0.3354431890, 0.3419563675, 0.3553338371, 0.3816973804, 0.4385068942, 0.5771073722, 0.9376046711", \
                        "0.3467140974, 0.3532898061, 0.3666349481, 0.3930546415, 0.4498492333, 0.5884560083, 0.9489569263", \
                        "0.3722886905, 0.3789575922, 0.3922268040, 0.4186517667, 0.4754428708, 0.6140539916, 0.9745545363", \
                        "0.4187079899, 0.4252440209, 0.4386147850, 0.4650151011, 0.5218168705, 0.6604237376, 1.0209323957", \
                        "0.4810504364, 0.4875939045, 0.5009639066, 0.5273643895, 0.5841673305, 0.7227944076, 1.0833052255", \
                        "0.5478293072, 0.5545014207, 0.5677649403, 0.5941523373, 0.6509513417, 0.7895821065, 1.1501087240");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0238238361, 0.0279895154, 0.0380090202, 0.0626769824, 0.1285576929, 0.3095860804, 0.7934817550", \
                        "0.0239633269, 0.0278158188, 0.0376131962, 0.0625100255, 0.1286137712, 0.3095434625, 0.7935062249", \
                        "0.0237495980, 0.0278838181, 0.0379790408, 0.0626880709, 0.1285363047, 0.3095869822, 0.7934908689", \
                        "0.0241263569, 0.0283449004, 0.0380556765, 0.0625558342, 0.1286455961, 0.3096002517, 0.7934961393", \
                        "0.0235454996, 0.0277383512, 0.0378585675, 0.0626938668, 0.1285095102, 0.3095780745, 0.7935014982", \
                        "0.0235763609, 0.0277530056, 0.0378813113, 0.0624749095, 0.1286439299, 0.3096085756, 0.7935103734", \
                        "0.0241183058, 0.0282963351, 0.0377772046, 0.0624179743, 0.1286840688, 0.3096062142, 0.7935349997");
                }
            }
        }
    }
}
