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
            capacitance : 0.0018400000;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1830000000, 0.8460000000, 2.5200000000");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2240000000, 0.8510000000, 2.5300000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017300000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0710000000, 0.1830000000, 0.2660000000", \
                        "0.0120000000, 0.1040000000, 0.1790000000", \
                        "-0.0210000000, 0.0670000000, 0.1380000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1180000000, 0.2970000000, 0.5740000000", \
                        "0.0360000000, 0.2210000000, 0.4630000000", \
                        "-0.0520000000, 0.1390000000, 0.3880000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0440000000, -0.1170000000, -0.2030000000", \
                        "0.0270000000, -0.0690000000, -0.1280000000", \
                        "0.0490000000, -0.0310000000, -0.0970000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0610000000, -0.2320000000, -0.4810000000", \
                        "0.0420000000, -0.1290000000, -0.3920000000", \
                        "0.1170000000, -0.0480000000, -0.3050000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1620580000;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0200000000, 0.1000000000, 0.1800000000, 0.2600000000, 0.3400000000, 0.4200000000, 0.5000000000", \
                        "0.0250000000, 0.1050000000, 0.1850000000, 0.2650000000, 0.3450000000, 0.4250000000, 0.5050000000", \
                        "0.0300000000, 0.1100000000, 0.1900000000, 0.2700000000, 0.3500000000, 0.4300000000, 0.5100000000", \
                        "0.0350000000, 0.1150000000, 0.1950000000, 0.2750000000, 0.3550000000, 0.4350000000, 0.5150000000", \
                        "0.0400000000, 0.1200000000, 0.2000000000, 0.2800000000, 0.3600000000, 0.4400000000, 0.5200000000", \
                        "0.0450000000, 0.1250000000, 0.2050000000, 0.2850000000, 0.3650000000, 0.4450000000, 0.5250000000", \
                        "0.0500000000, 0.1300000000, 0.2100000000, 0.2900000000, 0.3700000000, 0.4500000000, 0.5300000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0150000000, 0.0750000000, 0.1350000000, 0.1950000000, 0.2550000000, 0.3150000000, 0.3750000000", \
                        "0.0190000000, 0.0790000000, 0.1390000000, 0.1990000000, 0.2590000000, 0.3190000000, 0.3790000000", \
                        "0.0230000000, 0.0830000000, 0.1430000000, 0.2030000000, 0.2630000000, 0.3230000000, 0.3830000000", \
                        "0.0270000000, 0.0870000000, 0.1470000000, 0.2070000000, 0.2670000000, 0.3270000000, 0.3870000000", \
                        "0.0310000000, 0.0910000000, 0.1510000000, 0.2110000000, 0.2710000000, 0.3310000000, 0.3910000000", \
                        "0.0350000000, 0.0950000000, 0.1550000000, 0.2150000000, 0.2750000000, 0.3350000000, 0.3950000000", \
                        "0.0390000000, 0.0990000000, 0.1590000000, 0.2190000000, 0.2790000000, 0.3390000000, 0.3990000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2000000000, 0.3000000000, 0.4000000000, 0.5000000000, 0.6000000000, 0.7000000000, 0.8000000000", \
                        "0.2100000000, 0.3100000000, 0.4100000000, 0.5100000000, 0.6100000000, 0.7100000000, 0.8100000000", \
                        "0.2200000000, 0.3200000000, 0.4200000000, 0.5200000000, 0.6200000000, 0.7200000000, 0.8200000000", \
                        "0.2300000000, 0.3300000000, 0.4300000000, 0.5300000000, 0.6300000000, 0.7300000000, 0.8300000000", \
                        "0.2400000000, 0.3400000000, 0.4400000000, 0.5400000000, 0.6400000000, 0.7400000000, 0.8400000000", \
                        "0.2500000000, 0.3500000000, 0.4500000000, 0.5500000000, 0.6500000000, 0.7500000000, 0.8500000000", \
                        "0.2600000000, 0.3600000000, 0.4600000000, 0.5600000000, 0.6600000000, 0.7600000000, 0.8600000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.1500000000, 0.2400000000, 0.3300000000, 0.4200000000, 0.5100000000, 0.6000000000, 0.6900000000", \
                        "0.1620000000, 0.2520000000, 0.3420000000, 0.4320000000, 0.5220000000, 0.6120000000, 0.7020000000", \
                        "0.1740000000, 0.2640000000, 0.3540000000, 0.4440000000, 0.5340000000, 0.6240000000, 0.7140000000", \
                        "0.1860000000, 0.2760000000, 0.3660000000, 0.4560000000, 0.5460000000, 0.6360000000, 0.7260000000", \
                        "0.1980000000, 0.2880000000, 0.3780000000, 0.4680000000, 0.5580000000, 0.6480000000, 0.7380000000", \
                        "0.2100000000, 0.3000000000, 0.3900000000, 0.4800000000, 0.5700000000, 0.6600000000, 0.7500000000", \
                        "0.2220000000, 0.3120000000, 0.4020000000, 0.4920000000, 0.5820000000, 0.6720000000, 0.7620000000");
                }
            }
        }
    }
}
