# ==============================================================================
# garbled.tcl    Sizing with an unbalanced brace
# ==============================================================================

i_bias          0.6e-9
bias_unit       pfet_unit
ref_series      32
ref_parallel    1

section1 {
    m1_series       2
