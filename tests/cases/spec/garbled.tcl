# ==============================================================================
# garbled.tcl    Specification with an unbalanced brace
# ==============================================================================

kit     sky130A
vdd     0.6
fc_hz   1000

limits {
    idd_na        8
    fc_tolerance  0.25
