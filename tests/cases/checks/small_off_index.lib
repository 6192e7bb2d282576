/* ----------------------------------------------------------------------------
   small_off_index.lib    small.lib with setup indexed off 0.05 ns
   ---------------------------------------------------------------------------- */
library ("small") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("small_dffr") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("scalar") {
                    values("0.2010000");
                }
                fall_constraint ("scalar") {
                    values("0.3020000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0600000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, 0.0310000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0500000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, 0.0620000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0500000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, -0.0230000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0500000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, 0.0140000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0500000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, -0.3050000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000, 0.0500000, 1.0000000");
                    index_2("0.0100000, 0.0500000, 1.0000000");
                    values("0.9000000, 0.9000000, 0.9000000", \
                        "0.9000000, 0.3060000, 0.9000000", \
                        "0.9000000, 0.9000000, 0.9000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("scalar") {
                    values("0.4070000");
                }
            }
        }
    }
}
