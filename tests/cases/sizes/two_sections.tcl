# ==============================================================================
# two_sections.tcl    Sizing whose second section differs from the first
# ==============================================================================

i_bias          0.6e-9
bias_unit       pfet_unit
ref_series      32
ref_parallel    1

section1 {
    m1_series       2
    m1_parallel     1
    m2_series       2
    m2_parallel     1
    mb_series       16
    mb_parallel     2
    c1_units        20
    c2_units        2
}

section2 {
    m1_series       1
    m1_parallel     4
    m2_series       1
    m2_parallel     2
    mb_series       8
    mb_parallel     4
    c1_units        10
    c2_units        4
}
