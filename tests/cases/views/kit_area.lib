/* kit_area.lib    Test case: kit neighbour with its area only
   The area is that of sky130_fd_sc_hd__dfrtp_1 in the kit's tt Liberty file. */
library ("kit_area") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024000000;
    }
}
