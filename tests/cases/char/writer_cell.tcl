# ----------------------------------------------------------------------------
# writer_cell.tcl    Worked figures of a 2 by 2 gums_dffr_1
# ----------------------------------------------------------------------------

dict create \
    cell gums_dffr_1 corner tt_025C_1v80 area 37.536 \
    family [char::family gums_dffr_1] \
    slews {0.01 0.1} loads {0.001 0.01} constraint_slews {0.02 0.2} \
    cell_leakage 0.0175 \
    leakage {{!CLK&!D&!RESET_B&!Q 0.015} {CLK&D&RESET_B&Q 0.02}} \
    pin,CLK,capacitance 0.0016 pin,CLK,rise_capacitance 0.00161 pin,CLK,fall_capacitance 0.00159 \
    pin,CLK,rise_power {0.019 0.018} pin,CLK,fall_power {0.026 0.025} \
    pin,D,capacitance 0.0013 pin,D,rise_capacitance 0.00125 pin,D,fall_capacitance 0.00135 \
    pin,D,rise_power {0.006 0.0055} pin,D,fall_power {0.009 0.0085} \
    pin,RESET_B,capacitance 0.0047 pin,RESET_B,rise_capacitance 0.0046 pin,RESET_B,fall_capacitance 0.0048 \
    pin,RESET_B,rise_power {-0.0088 -0.0087} pin,RESET_B,fall_power {0.009 0.0091} \
    pulse,CLK,high 0.18 pulse,CLK,low 0.337 pulse,RESET_B,low 0.349 \
    check,D,setup,rise {{0.05 0.06} {0.07 0.08}} \
    check,D,setup,fall {{0.075 0.085} {0.095 0.105}} \
    check,D,hold,rise {{-0.036 -0.046} {-0.026 -0.016}} \
    check,D,hold,fall {{0.002 -0.008} {0.012 0.022}} \
    check,RESET_B,recovery,rise {{-0.305 -0.315} {-0.325 -0.335}} \
    check,RESET_B,removal,rise {{0.292 0.302} {0.312 0.322}} \
    power,CLK,rise {0.0201 0.0202 0.0203 0.0204} \
    power,CLK,fall {0.0216 0.0217 0.0218 0.0219} \
    power,RESET_B,fall {0.0301 0.0302 0.0303 0.0304} \
    arc,CLK,Q,cell_rise {0.31 0.32 0.33 0.34} \
    arc,CLK,Q,rise_transition {0.04 0.06 0.041 0.061} \
    arc,CLK,Q,cell_fall {0.41 0.42 0.43 0.44} \
    arc,CLK,Q,fall_transition {0.03 0.04 0.031 0.041} \
    arc,RESET_B,Q,cell_fall {0.157 0.171 0.173 0.188} \
    arc,RESET_B,Q,fall_transition {0.0325 0.0415 0.0326 0.0416}
