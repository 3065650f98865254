# ==============================================================================
# fractional.tcl    Sizing with a fraction of a unit
# ==============================================================================

i_bias          0.6e-9
bias_unit       pfet_unit
ref_series      32
ref_parallel    1

section1 {
    m1_series       2.5
    m1_parallel     1
    m2_series       2
    m2_parallel     1
    mb_series       16
    mb_parallel     2
    c1_units        20
    c2_units        2
}
