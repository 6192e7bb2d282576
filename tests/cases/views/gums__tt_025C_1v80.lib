/* ----------------------------------------------------------------------------
   gums__tt_025C_1v80.lib    Test case: gums_dffr_1 at tt, made-up values
   ----------------------------------------------------------------------------
   Written directly in the form of the kit's dfrtp_1. The reference point
   (0.05 ns, 0.005 pF) is index 2 of each delay axis, and of the related pin
   axis but index 1 of the constrained pin axis of the checks, so that an
   exchanged axis reads another entry. */
library ("gums__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_4") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4");
    }
    power_lut_template ("power_outputs_4_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_4_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    cell ("gums_dffr_1") {
        leakage_power () {
            value : 0.0102310000;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0061180000;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.0118270000;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        area : 37.536000000;
        cell_footprint : "gums_dffr";
        cell_leakage_power : 0.0093920000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017420000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0017240000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0118300000, 0.0120100000, 0.0126200000, 0.0140500000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0091200000, 0.0093000000, 0.0098700000, 0.0112200000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017600000;
            timing () {
                fall_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.1925000000, 0.2003000000, 0.3157000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.1610000000, 0.1688000000, 0.2842000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0016930000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016810000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0042100000, 0.0042900000, 0.0045800000, 0.0052400000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0008400000, 0.0008900000, 0.0010300000, 0.0014100000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017050000;
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.1203000000, 0.1721000000, 0.2544000000", \
                        "0.1039000000, 0.1558000000, 0.2380000000", \
                        "0.0436000000, 0.0954000000, 0.1777000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.0912000000, 0.1340000000, 0.1985000000", \
                        "0.0751000000, 0.1176000000, 0.1822000000", \
                        "0.0148000000, 0.0573000000, 0.1219000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.0519000000, -0.1047000000, -0.1833000000", \
                        "-0.0361000000, -0.0890000000, -0.1676000000", \
                        "0.0227000000, -0.0302000000, -0.1088000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.0412000000, -0.0787000000, -0.1335000000", \
                        "-0.0256000000, -0.0630000000, -0.1178000000", \
                        "0.0331000000, -0.0043000000, -0.0592000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0140200000, 0.0139600000, 0.0137700000", \
                        "0.0138900000, 0.0138300000, 0.0136400000", \
                        "0.0136100000, 0.0135500000, 0.0133600000", \
                        "0.0144400000, 0.0143800000, 0.0141900000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0156100000, 0.0157000000, 0.0160200000", \
                        "0.0154800000, 0.0155700000, 0.0158900000", \
                        "0.0152000000, 0.0152900000, 0.0156100000", \
                        "0.0160300000, 0.0161100000, 0.0164300000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0082200000, 0.0081500000, 0.0079600000", \
                        "0.0081000000, 0.0080300000, 0.0078400000", \
                        "0.0078800000, 0.0078100000, 0.0076200000", \
                        "0.0086100000, 0.0085400000, 0.0083500000");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.0800000000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.2804000000, 0.2977000000, 0.3398000000", \
                        "0.2870000000, 0.3046000000, 0.3467000000", \
                        "0.3121000000, 0.3295000000, 0.3716000000", \
                        "0.3980000000, 0.4154000000, 0.4575000000");
                }
                cell_rise ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.2710000000, 0.2905000000, 0.3480000000", \
                        "0.2788000000, 0.2983000000, 0.3561000000", \
                        "0.3052000000, 0.3247000000, 0.3829000000", \
                        "0.3914000000, 0.4110000000, 0.4688000000");
                }
                fall_transition ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0198000000, 0.0431000000, 0.1290000000", \
                        "0.0201000000, 0.0433000000, 0.1294000000", \
                        "0.0209000000, 0.0440000000, 0.1301000000", \
                        "0.0226000000, 0.0457000000, 0.1318000000");
                }
                related_pin : "CLK";
                rise_transition ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0251000000, 0.0602000000, 0.1853000000", \
                        "0.0254000000, 0.0605000000, 0.1857000000", \
                        "0.0262000000, 0.0611000000, 0.1864000000", \
                        "0.0280000000, 0.0628000000, 0.1879000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.1802000000, 0.1974000000, 0.2391000000", \
                        "0.1866000000, 0.2041000000, 0.2460000000", \
                        "0.2140000000, 0.2313000000, 0.2733000000", \
                        "0.3050000000, 0.3224000000, 0.3645000000");
                }
                fall_transition ("del_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0199000000, 0.0432000000, 0.1291000000", \
                        "0.0203000000, 0.0436000000, 0.1296000000", \
                        "0.0215000000, 0.0447000000, 0.1306000000", \
                        "0.0241000000, 0.0470000000, 0.1330000000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0031070000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0030880000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0039400000, 0.0039600000, 0.0040300000, 0.0041900000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("-0.0045200000, -0.0045500000, -0.0046100000, -0.0046600000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031260000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.1507000000, 0.1822000000, 0.2301000000", \
                        "0.1344000000, 0.1659000000, 0.2138000000", \
                        "0.0745000000, 0.1060000000, 0.1539000000");
                }
                timing_type : "recovery_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.0883000000, -0.1230000000, -0.1711000000", \
                        "-0.0725000000, -0.1072000000, -0.1553000000", \
                        "-0.0136000000, -0.0483000000, -0.0964000000");
                }
                timing_type : "removal_rising";
            }
            timing () {
                fall_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.2214000000, 0.2290000000, 0.3391000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
            }
        }
    }
}
