/* ----------------------------------------------------------------------------
   gums__ss_100C_1v60.lib    Test case: gums_dffr_1 at ss, made-up values
   ----------------------------------------------------------------------------
   Written directly in the form of the kit's dfrtp_1, like the tt case, but
   the delay template has the load as its first variable, so that a table is
   read by the names of its variables and not by their order. */
library ("gums__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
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
    lu_table_template ("del_3_4") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;

    cell ("gums_dffr_1") {
        leakage_power () {
            value : 0.0841200000;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0507300000;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            value : 0.0962500000;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        area : 37.536000000;
        cell_footprint : "gums_dffr";
        cell_leakage_power : 0.0770330000;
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
            capacitance : 0.0016880000;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0016720000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0095300000, 0.0096700000, 0.0101600000, 0.0113200000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0073500000, 0.0074900000, 0.0079500000, 0.0090400000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017040000;
            timing () {
                fall_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.3658000000, 0.3806000000, 0.5998000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.3059000000, 0.3207000000, 0.5400000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance : 0.0016410000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016290000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0033900000, 0.0034600000, 0.0036900000, 0.0042200000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0006800000, 0.0007200000, 0.0008300000, 0.0011400000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016530000;
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.2286000000, 0.3270000000, 0.4834000000", \
                        "0.1974000000, 0.2960000000, 0.4522000000", \
                        "0.0828000000, 0.1813000000, 0.3376000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.1733000000, 0.2546000000, 0.3772000000", \
                        "0.1427000000, 0.2235000000, 0.3462000000", \
                        "0.0281000000, 0.1089000000, 0.2316000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.0986000000, -0.1989000000, -0.3483000000", \
                        "-0.0686000000, -0.1691000000, -0.3184000000", \
                        "0.0431000000, -0.0574000000, -0.2067000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.0783000000, -0.1495000000, -0.2537000000", \
                        "-0.0486000000, -0.1197000000, -0.2238000000", \
                        "0.0629000000, -0.0082000000, -0.1125000000");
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
                    values("0.0113000000, 0.0112500000, 0.0110900000", \
                        "0.0111900000, 0.0111400000, 0.0109800000", \
                        "0.0109700000, 0.0109200000, 0.0107600000", \
                        "0.0116300000, 0.0115800000, 0.0114300000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0125800000, 0.0126500000, 0.0129100000", \
                        "0.0124700000, 0.0125400000, 0.0128000000", \
                        "0.0122500000, 0.0123200000, 0.0125800000", \
                        "0.0129200000, 0.0129800000, 0.0132400000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_4_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0200000000");
                    values("0.0066200000, 0.0065600000, 0.0064100000", \
                        "0.0065200000, 0.0064700000, 0.0063100000", \
                        "0.0063500000, 0.0062900000, 0.0061400000", \
                        "0.0069300000, 0.0068800000, 0.0067200000");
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
                cell_fall ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.5311000000, 0.5450000000, 0.5921000000, 0.7490000000", \
                        "0.5641000000, 0.5780000000, 0.6251000000, 0.7821000000", \
                        "0.6442000000, 0.6581000000, 0.7052000000, 0.8623000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.5120000000, 0.5268000000, 0.5771000000, 0.7436000000", \
                        "0.5501000000, 0.5649000000, 0.6152000000, 0.7818000000", \
                        "0.6612000000, 0.6760000000, 0.7263000000, 0.8930000000");
                }
                fall_transition ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0356000000, 0.0359000000, 0.0371000000, 0.0401000000", \
                        "0.0779000000, 0.0782000000, 0.0794000000, 0.0823000000", \
                        "0.2322000000, 0.2326000000, 0.2337000000, 0.2366000000");
                }
                related_pin : "CLK";
                rise_transition ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0452000000, 0.0455000000, 0.0467000000, 0.0498000000", \
                        "0.1083000000, 0.1087000000, 0.1099000000, 0.1128000000", \
                        "0.3337000000, 0.3341000000, 0.3352000000, 0.3380000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.3420000000, 0.3552000000, 0.4061000000, 0.5790000000", \
                        "0.3751000000, 0.3883000000, 0.4391000000, 0.6121000000", \
                        "0.4552000000, 0.4684000000, 0.5192000000, 0.6923000000");
                }
                fall_transition ("del_3_4") {
                    index_1("0.0005000000, 0.0050000000, 0.0200000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0358000000, 0.0362000000, 0.0375000000, 0.0406000000", \
                        "0.0785000000, 0.0789000000, 0.0801000000, 0.0830000000", \
                        "0.2331000000, 0.2335000000, 0.2346000000, 0.2374000000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030120000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029950000;
            internal_power () {
                fall_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("0.0031700000, 0.0031900000, 0.0032500000, 0.0033800000");
                }
                rise_power ("power_inputs_4") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.8000000000");
                    values("-0.0036300000, -0.0036600000, -0.0037100000, -0.0037500000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030290000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("0.2863000000, 0.3462000000, 0.4372000000", \
                        "0.2554000000, 0.3152000000, 0.4062000000", \
                        "0.1416000000, 0.2014000000, 0.2924000000");
                }
                timing_type : "recovery_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    index_2("0.0500000000, 0.2000000000, 0.5000000000");
                    values("-0.1678000000, -0.2337000000, -0.3251000000", \
                        "-0.1378000000, -0.2037000000, -0.2951000000", \
                        "-0.0258000000, -0.0918000000, -0.1832000000");
                }
                timing_type : "removal_rising";
            }
            timing () {
                fall_constraint ("constraint_3") {
                    index_1("0.0100000000, 0.0500000000, 0.5000000000");
                    values("0.4207000000, 0.4351000000, 0.6443000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
            }
        }
    }
}
